import math

import numpy as np
import pytest

from alertbias import measure


def first_order(tau, final=1e-5, start=1e-6, stop=20e-6, points=20001, rising=True):
    time = np.linspace(0, stop, points)
    shape = np.where(time < start, 0.0, 1 - np.exp(-(time - start) / tau))
    initial = 0.0 if rising else 2 * final
    return time, initial + (final - initial) * shape


def test_settle_time_of_first_order_step():
    tau = 0.4e-6
    time, signal = first_order(tau)
    settle = measure.settle_time(time, signal, 1e-6)
    assert settle == pytest.approx(tau * math.log(200), rel=0.01)


def test_settle_time_from_above_and_negative_final():
    tau = 0.3e-6
    time, signal = first_order(tau, rising=False)
    assert measure.settle_time(time, signal, 1e-6) == pytest.approx(tau * math.log(200), rel=0.01)
    time, signal = first_order(tau, final=-2.5e-6)
    assert measure.settle_time(time, signal, 1e-6) == pytest.approx(tau * math.log(200), rel=0.01)


def test_settle_time_counts_from_start_not_from_zero():
    tau = 0.2e-6
    time, signal = first_order(tau, start=5e-6)
    assert measure.settle_time(time, signal, 5e-6) == pytest.approx(tau * math.log(200), rel=0.01)


def test_worst_settle_time_in_both_orders():
    time, fast = first_order(0.1e-6)
    _, slow = first_order(0.5e-6)
    expected = 0.5e-6 * math.log(200)
    assert measure.worst_settle_time(time, [fast, slow], 1e-6) == pytest.approx(expected, rel=0.01)
    assert measure.worst_settle_time(time, [slow, fast], 1e-6) == pytest.approx(expected, rel=0.01)


def test_settle_time_rejects_bad_input():
    time, signal = first_order(0.1e-6)
    broken = signal.copy()
    broken[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, broken, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time[:-1], signal, 1e-6)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, signal, 30e-6)
    with pytest.raises(measure.MeasurementError):
        measure.worst_settle_time(time, [], 1e-6)


def test_settle_time_fails_when_never_settled():
    time, _ = first_order(0.1e-6)
    ramp = 1e-5 * (1 + time / time[-1])
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, ramp, 1e-6, final=1e-5)


def two_pole(frequency, gain, pole1, pole2, sign=1):
    s = 1j * frequency
    return sign * gain / ((1 + s / pole1) * (1 + s / pole2))


def test_loop_figures_of_two_pole_loop():
    frequency = np.logspace(0, 9, 2001)
    gain, pole1, pole2 = 3000.0, 1e3, 4e6
    dc_db, unity, margin = measure.loop_figures(frequency, two_pole(frequency, gain, pole1, pole2))
    # closed form: |T| = 1 where gain^2 = (1 + (f/p1)^2) (1 + (f/p2)^2)
    f = 2.5e6
    for _ in range(60):
        f = gain / math.sqrt((1 + (f / pole2) ** 2)) * pole1 / math.sqrt(1 + (pole1 / f) ** 2)
    expected = 180 - math.degrees(math.atan(f / pole1)) - math.degrees(math.atan(f / pole2))
    assert dc_db == pytest.approx(20 * math.log10(gain), abs=0.01)
    assert unity == pytest.approx(f, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)


def test_loop_figures_lower_margin_with_closer_pole():
    frequency = np.logspace(0, 9, 2001)
    _, _, wide = measure.loop_figures(frequency, two_pole(frequency, 3000, 1e3, 1e7))
    _, _, close = measure.loop_figures(frequency, two_pole(frequency, 3000, 1e3, 1e6))
    assert close < wide - 10


def test_loop_figures_rejects_positive_feedback_and_bad_input():
    frequency = np.logspace(0, 9, 201)
    with pytest.raises(measure.MeasurementError):
        measure.loop_figures(frequency, two_pole(frequency, 3000, 1e3, 1e7, sign=-1))
    with pytest.raises(measure.MeasurementError):
        measure.loop_figures(frequency, np.full(201, 100.0 + 0j))
    loop = two_pole(frequency, 3000, 1e3, 1e7)
    loop[5] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.loop_figures(frequency, loop)
    with pytest.raises(measure.MeasurementError):
        measure.loop_figures(frequency[::-1], two_pole(frequency, 3000, 1e3, 1e7))


def test_edges_tell_rising_from_falling():
    time = np.linspace(0, 10e-6, 1001)
    pulse = np.where((time > 2e-6) & (time < 6e-6), 1.8, 0.0)
    rising = measure.single_edge(time, pulse, 0.9, rising=True)
    falling = measure.single_edge(time, pulse, 0.9, rising=False)
    assert rising == pytest.approx(2e-6, abs=0.02e-6)
    assert falling == pytest.approx(6e-6, abs=0.02e-6)
    with pytest.raises(measure.MeasurementError):
        measure.single_edge(time, np.zeros_like(time), 0.9, rising=True)


def test_shares_and_averages():
    assert measure.within_share(10.09e-6, 10e-6)
    assert not measure.within_share(10.2e-6, 10e-6)
    assert not measure.within_share(5e-6, 10e-6)
    assert measure.below_share(0.05e-6, 10e-6)
    assert not measure.below_share(0.2e-6, 10e-6)
    assert not measure.below_share(-0.2e-6, 10e-6)
    time = np.linspace(0, 10e-6, 101)
    assert measure.mean_between(time, 2 * time, 0, 10e-6) == pytest.approx(10e-6)
    with pytest.raises(measure.MeasurementError):
        measure.mean_between(time, time, 5e-6, 20e-6)


def test_pulses_pair_each_rise_with_its_fall():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.where(((time > 1e-6) & (time < 2e-6)) | ((time > 5e-6) & (time < 5.5e-6)), 1.8, 0.0)
    found = measure.pulses(time, signal, 0.9)
    assert [rise for rise, _ in found] == pytest.approx([1.005e-6, 5.005e-6], rel=1e-6)
    assert [fall for _, fall in found] == pytest.approx([1.995e-6, 5.495e-6], rel=1e-6)
    with pytest.raises(measure.MeasurementError, match="starts above"):
        measure.pulses(time, 1.8 - signal, 0.9)
    with pytest.raises(measure.MeasurementError, match="2 rising and 1 falling"):
        measure.pulses(time, np.where(time > 5e-6, 1.8, signal), 0.9)


def test_interval_mean_interpolates_both_ends():
    time = np.linspace(0, 10e-6, 11)
    # the mean of 2t from 2.5 us to 7.25 us lies between samples at both ends
    assert measure.interval_mean(time, 2 * time, 2.5e-6, 7.25e-6) == pytest.approx(9.75e-6, rel=1e-9)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.interval_mean(time, time, 5e-6, 11e-6)
    with pytest.raises(measure.MeasurementError, match="not increasing"):
        measure.interval_mean(time[::-1], time, 2e-6, 3e-6)


def test_whole_periods_between_rising_edges():
    index = np.arange(10001)
    time = index * 1e-9
    clock = np.where((index + 300) // 1000 % 2 == 1, 1.8, 0.0)
    first, last, periods = measure.whole_periods(time, clock, 1e-6, 9e-6, 0.9)
    # rising edges every 2 us from 0.6995 us, so 2.6995 us to 8.6995 us inside the window
    assert (first, last, periods) == (pytest.approx(2.6995e-6, rel=1e-9), pytest.approx(8.6995e-6, rel=1e-9), 3)
    with pytest.raises(measure.MeasurementError, match="1 whole clock periods"):
        measure.whole_periods(time, clock, 4e-6, 8e-6, 0.9)


def test_settle_within_an_absolute_band():
    time = np.linspace(0, 10e-6, 10001)
    tau = 0.2e-6
    signal = np.where(time < 2e-6, 0.0, 1e-5 * (1 - np.exp(-(time - 2e-6) / tau)))
    # 10 uA falls to 0.1 uA after tau ln(100), whatever else the signal does after `stop`
    signal[time > 6e-6] = 0.0
    settle = measure.settle_within(time, signal, 2e-6, 6e-6, 1e-5, 1e-7)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)
    with pytest.raises(measure.MeasurementError, match="tolerance"):
        measure.settle_within(time, signal, 2e-6, 6e-6, 1e-5, 0.0)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.settle_within(time, signal, 2e-6, 12e-6, 1e-5, 1e-7)


def test_largest_change_counts_both_signs_inside_the_window():
    time = np.linspace(0, 10e-6, 1001)
    signal = np.full_like(time, 1e-5)
    signal[(time > 3e-6) & (time < 3.5e-6)] = 1.002e-5
    signal[(time > 4e-6) & (time < 4.5e-6)] = 0.997e-5
    signal[time > 8e-6] = 2e-5
    assert measure.largest_change(time, signal, 2e-6, 5e-6, 1e-5) == pytest.approx(3e-8, rel=1e-6)
    assert measure.largest_change(time, signal, 2e-6, 3.6e-6, 1e-5) == pytest.approx(2e-8, rel=1e-6)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.largest_change(time, signal, 2e-6, 11e-6, 1e-5)
