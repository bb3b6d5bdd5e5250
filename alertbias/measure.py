"""Figures from simulator waveforms"""

import math

import numpy as np


class MeasurementError(ValueError):
    pass


def finite(text, where, error=MeasurementError):
    """A printed figure as a float; where names it in the message of a text that is no finite number."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise error(f"{where} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise error(f"{where} is {text}")
    return value


def _checked(*arrays):
    arrays = [np.asarray(a, dtype=float) for a in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise MeasurementError("waveforms differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("waveform holds a value that is not finite")
    if length < 2:
        raise MeasurementError("waveform has fewer than two points")
    return arrays


def settle_time(time, signal, start, band=0.005, final=None, tail=0.2e-6):
    """Time from `start` until `signal` last leaves `band` (relative) of its final value.

    The final value is the mean over the last `tail` seconds unless given.
    Returns 0 when the signal never leaves the band after `start`.
    """
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    if not time[0] <= start < time[-1]:
        raise MeasurementError("start lies outside the waveform")
    if final is None:
        last = time >= time[-1] - tail
        final = float(np.mean(signal[last]))
    if final == 0:
        raise MeasurementError("final value is zero, so a relative band has no meaning")
    after = time >= start
    outside = np.abs(signal - final) > band * abs(final)
    outside &= after
    if not np.any(outside):
        return 0.0
    index = int(np.nonzero(outside)[0][-1])
    if index == len(time) - 1:
        raise MeasurementError("signal is still outside the band at the end")
    # interpolate the crossing back into the band
    t0, t1 = time[index], time[index + 1]
    e0 = abs(signal[index] - final) - band * abs(final)
    e1 = abs(signal[index + 1] - final) - band * abs(final)
    crossing = t0 + (t1 - t0) * e0 / (e0 - e1) if e0 != e1 else t1
    return float(crossing - start)


def worst_settle_time(time, signals, start, band=0.005):
    """Largest settling time over several outputs."""
    if not signals:
        raise MeasurementError("no outputs given")
    return max(settle_time(time, signal, start, band) for signal in signals)


def loop_figures(frequency, loop_gain):
    """DC gain in dB, unity-gain frequency and phase margin of a loop gain.

    `loop_gain` is the complex return ratio, positive real at low frequency
    for negative feedback.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 2:
        raise MeasurementError("frequency and loop gain differ in length")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasurementError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency is not increasing")
    if loop_gain[0].real <= 0:
        raise MeasurementError("loop gain is not positive at the lowest frequency, "
                               "so the feedback is not negative")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasurementError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise MeasurementError("loop gain never falls below one")
    index = int(below[0])
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    log_f = np.log10(frequency[index - 1: index + 1])
    log_m = np.log10(magnitude[index - 1: index + 1])
    crossing = float(10 ** np.interp(0.0, log_m[::-1], log_f[::-1]))
    phase_at = float(np.interp(np.log10(crossing), log_f, phase[index - 1: index + 1]))
    return 20 * np.log10(magnitude[0]), crossing, 180.0 + phase_at


def tian_loop_gain(return_voltage, forward_voltage, return_current, forward_current, tolerance=1e-6):
    """Return ratio of a loop from the two runs of Tian's method.

    The loop is broken by a voltage source in series, with a current source
    into the break between them. The voltage run drives the source with 1 V
    and gives the voltages on the return side (the amplifier output) and on
    the forward side (the gate it drives). The current run injects 1 A and
    gives the currents that flow from the break into each side. The two
    ratios combine as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti).
    """
    arrays = [np.asarray(a, dtype=complex) for a in
              (return_voltage, forward_voltage, return_current, forward_current)]
    length = arrays[0].shape
    for array in arrays:
        if array.ndim != 1 or array.shape != length or len(array) < 2:
            raise MeasurementError("injection runs differ in length")
        if not np.all(np.isfinite(array)):
            raise MeasurementError("injection run holds a value that is not finite")
    v_return, v_forward, i_return, i_forward = arrays

    # each run must carry exactly its unit injection
    drive = v_forward - v_return
    scale = np.maximum(1.0, np.maximum(np.abs(v_forward), np.abs(v_return)))
    if np.any(np.abs(drive - 1) > tolerance * scale):
        raise MeasurementError("the voltage run does not show 1 V across the break; "
                               "a run or a side is swapped, or a sign is wrong")
    injected = i_forward + i_return
    scale = np.maximum(1.0, np.maximum(np.abs(i_forward), np.abs(i_return)))
    if np.any(np.abs(injected - 1) > tolerance * scale):
        raise MeasurementError("the currents of the current run do not add up to 1 A; "
                               "a run is swapped, or a sign is wrong")
    if np.any(v_forward == 0) or np.any(i_forward == 0):
        raise MeasurementError("the forward side carries no signal")

    inverse = v_forward / drive + i_forward / injected
    return 1 / inverse - 1


def within_share(current, share, tolerance=0.01):
    """True when an awake output is within `tolerance` of its share."""
    if share <= 0:
        raise MeasurementError("share must be positive")
    return abs(current / share - 1) <= tolerance


def below_share(current, share, tolerance=0.01):
    """True when an asleep output is below `tolerance` of its share."""
    if share <= 0:
        raise MeasurementError("share must be positive")
    return abs(current) < tolerance * share


def value_at(time, signal, instant):
    time, signal = _checked(time, signal)
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"{instant} s lies outside the waveform")
    return float(np.interp(instant, time, signal))


def mean_between(time, signal, begin, end):
    time, signal = _checked(time, signal)
    if not (time[0] <= begin < end <= time[-1]):
        raise MeasurementError("averaging window lies outside the waveform")
    window = (time >= begin) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("averaging window holds fewer than two points")
    return float(np.trapezoid(signal[window], time[window]) / (time[window][-1] - time[window][0]))


def edge_times(time, signal, level, rising):
    """Times at which `signal` crosses `level` in one direction."""
    time, signal = _checked(time, signal)
    above = signal > level
    if rising:
        indices = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        indices = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        v0, v1 = signal[index], signal[index + 1]
        t0, t1 = time[index], time[index + 1]
        edges.append(float(t0 + (t1 - t0) * (level - v0) / (v1 - v0)))
    return edges


def single_edge(time, signal, level, rising):
    edges = edge_times(time, signal, level, rising)
    if len(edges) != 1:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"expected one {kind} edge through {level}, found {len(edges)}")
    return edges[0]


def pulses(time, signal, level):
    """Rising and falling edge of every high pulse, as (rise, fall) pairs."""
    rises = edge_times(time, signal, level, rising=True)
    falls = edge_times(time, signal, level, rising=False)
    if np.asarray(signal, dtype=float)[0] > level:
        raise MeasurementError(f"signal starts above {level}, so its first pulse has no rising edge")
    if len(rises) != len(falls):
        raise MeasurementError(f"{len(rises)} rising and {len(falls)} falling edges through {level}")
    return list(zip(rises, falls))


def interval_mean(time, signal, begin, end):
    """Mean of `signal` from `begin` to `end`, with both ends interpolated."""
    time, signal = _checked(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time is not increasing")
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError("averaging window lies outside the waveform")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    values = np.concatenate(([np.interp(begin, time, signal)], signal[inside], [np.interp(end, time, signal)]))
    return float(np.trapezoid(values, points) / (end - begin))


def whole_periods(time, clock, begin, end, level, least=2):
    """First and last rising clock edge inside `begin` to `end`, and the periods between them."""
    edges = [edge for edge in edge_times(time, clock, level, rising=True) if begin <= edge <= end]
    if len(edges) - 1 < least:
        raise MeasurementError(f"{max(len(edges) - 1, 0)} whole clock periods from {begin * 1e6:.4f} us "
                               f"to {end * 1e6:.4f} us, fewer than {least}")
    return edges[0], edges[-1], len(edges) - 1


def settle_within(time, signal, start, stop, final, tolerance):
    """Time from `start` until `signal` stays within `tolerance` (absolute) of `final`, up to `stop`."""
    time, signal = _checked(time, signal)
    if not tolerance > 0:
        raise MeasurementError("tolerance must be positive")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("settling window lies outside the waveform")
    if final == 0:
        raise MeasurementError("final value is zero")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = int(np.searchsorted(time, stop, side="right"))
    return settle_time(time[first:last], signal[first:last], start, band=tolerance / abs(final), final=final)


def largest_change(time, signal, begin, end, reference):
    """Largest |signal - reference| from `begin` to `end`, both ends included."""
    time, signal = _checked(time, signal)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError("window lies outside the waveform")
    inside = signal[(time > begin) & (time < end)]
    values = np.concatenate(([np.interp(begin, time, signal)], inside, [np.interp(end, time, signal)]))
    return float(np.max(np.abs(values - reference)))
