"""Figures of the transient and loop benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from alertbias import headroom, measure

OUTPUTS = ("up", "dn", "five", "two")
SHARES = {"up": 1.0, "dn": 1.0, "five": 0.5, "two": 0.25}
KEYS = {"up": "up", "dn": "dn", "five": "5u", "two": "2u5", "trim": "trim"}

# the trim output sinks (4 + code) sixteenths of the reference
TRIM_OFFSET = 4
TRIM_STEPS = 16
TRIM_CODES = 32
TRIM_RESET = 12
SETTLING = (*OUTPUTS, "trim")
COMPLIANCE_SHARES = {**SHARES, "trim": (TRIM_OFFSET + TRIM_CODES - 1) / TRIM_STEPS}
STEP_WRITES = (0, 31, 0, 15, 16)
SLEEP_CODES = (0, 12, 31)
ACTIVE_CODES = (0, 12, 31)

# share of full scale: within 1% awake, below 0.1% asleep
AWAKE_TOLERANCE = 0.01
ASLEEP_TOLERANCE = 0.001


def read_table(path, names):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"no simulator output at {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise measure.MeasurementError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise measure.MeasurementError(f"{path} lacks the columns {missing}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise measure.MeasurementError(f"{path} holds a line that is not numbers") from error
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise measure.MeasurementError(f"{path} has no table of {len(header)} columns")
    return {name: data[:, header.index(name)] for name in header}


def settle_figure(table, supply_name=None):
    """Worst settling time of the five outputs after pd falls or the supply ramp ends."""
    time = table["time"]
    if supply_name is None:
        supply = table["vdd"]
        start = measure.single_edge(time, table["pd"], 0.5 * supply[-1], rising=False)
    else:
        supply = table[supply_name]
        start = measure.single_edge(time, supply, 0.999 * supply[-1], rising=True)
    signals = [table[name] for name in SETTLING]
    return start, measure.worst_settle_time(time, signals, start)


def sleep_and_wake(table):
    """Time, half the supply, and the instants at which pd rises and falls once each."""
    time = table["time"]
    half = 0.5 * table["vdd"][-1]
    sleep_at = measure.single_edge(time, table["pd"], half, rising=True)
    wake_at = measure.single_edge(time, table["pd"], half, rising=False)
    if not sleep_at < wake_at:
        raise measure.MeasurementError("the macro wakes before it sleeps")
    return time, half, sleep_at, wake_at


def outputs_ok(table):
    """Count of outputs right when awake, asleep, and awake again."""
    time, half, sleep_at, wake_at = sleep_and_wake(table)
    checks = ((sleep_at - 0.2e-6, True, "awake"), (wake_at - 0.2e-6, False, "asleep"),
              (time[-1], True, "awake again"))
    count = 0
    for name in OUTPUTS:
        wrong = []
        for instant, awake, state in checks:
            reference = measure.value_at(time, table["iref"], instant)
            current = measure.value_at(time, table[name], instant)
            share = SHARES[name] * reference
            if awake:
                good = measure.within_share(current, share, AWAKE_TOLERANCE)
            else:
                good = measure.below_share(current, share, ASLEEP_TOLERANCE)
            if not good:
                wrong.append(f"{state} at {current * 1e9:.3f} nA")
        good = not wrong
        verdict = "right in all three states" if good else "wrong " + ", ".join(wrong)
        print(f"macro: {name} {verdict}", file=sys.stderr)
        count += int(good)
    return count


def asleep_window(table, window):
    """Start and end of the last `window` of a run that falls asleep once and stays asleep."""
    time = table["time"]
    asleep = table["pd"][-1]
    if not asleep > 0:
        raise measure.MeasurementError("pd is not high at the end")
    sleep_at = measure.single_edge(time, table["pd"], 0.5 * asleep, rising=True)
    end = time[-1]
    begin = end - window
    if not sleep_at < begin:
        raise measure.MeasurementError(f"pd rises at {sleep_at * 1e6:.3f} us, inside the averaging "
                                       f"window from {begin * 1e6:.3f} us")
    if np.any(table["pd"][time >= begin] <= 0.5 * asleep):
        raise measure.MeasurementError("pd is not high throughout the averaging window")
    print(f"sleep: pd rises at {sleep_at * 1e6:.3f} us, averaging from {begin * 1e6:.3f} us "
          f"to {end * 1e6:.3f} us", file=sys.stderr)
    return begin, end


def leak_figures(table, window=5e-6):
    """Each output's leakage over the last `window` of one run asleep."""
    begin, end = asleep_window(table, window)
    return {name: abs(measure.mean_between(table["time"], table[name], begin, end)) for name in (*OUTPUTS, "trim")}


def sleep_figures(table, window=5e-6):
    """Supply current and each output's leakage over the last `window` of one sleep run.

    The supply current is averaged over the whole clock periods inside the
    window, so the clock's charge is counted exactly once a period.
    """
    time = table["time"]
    begin, end = asleep_window(table, window)

    # average the supply over whole clock periods
    clock = table["clk"][time >= begin]
    level = 0.5 * (float(np.max(clock)) + float(np.min(clock)))
    first, last, periods = measure.whole_periods(time, table["clk"], begin, end, level)
    print(f"sleep: {periods} clock periods from {first * 1e6:.4f} us to {last * 1e6:.4f} us",
          file=sys.stderr)
    supply = measure.interval_mean(time, table["idd"], first, last)
    leaks = {name: abs(measure.mean_between(time, table[name], begin, end)) for name in (*OUTPUTS, "trim")}
    return supply, leaks


def checked_codes(tables):
    if sorted(tables) != sorted(SLEEP_CODES):
        raise measure.MeasurementError(f"sleep runs at codes {sorted(tables)}, not {list(SLEEP_CODES)}")


def sleep_runs(tables, window=5e-6):
    """Supply current at each code, and each output's largest leakage over the runs at every code."""
    checked_codes(tables)
    supplies, leaks = {}, {}
    for code in SLEEP_CODES:
        supply, found = sleep_figures(tables[code], window)
        supplies[code] = supply
        for name, value in found.items():
            leaks[name] = max(leaks.get(name, 0.0), value)
    return supplies, leaks


def leak_runs(tables, window=5e-6):
    """Each output's largest leakage over the runs asleep at every code."""
    checked_codes(tables)
    leaks = {}
    for code in SLEEP_CODES:
        for name, value in leak_figures(tables[code], window).items():
            leaks[name] = max(leaks.get(name, 0.0), value)
    return leaks


def compliance_errors(tables):
    """Worst error of each output over every sweep, in percent of its share.

    Every sweep holds the trim DAC at code 31.
    """
    if not tables:
        raise measure.MeasurementError("no compliance sweeps")
    worst = {name: 0.0 for name in COMPLIANCE_SHARES}
    for table in tables:
        for name in COMPLIANCE_SHARES:
            worst[name] = max(worst[name], float(np.max(np.abs(signed_error(table, name)))))
    return worst


def signed_error(table, name):
    """Error of one output against its share of the reference current, in %."""
    with np.errstate(divide="ignore", invalid="ignore"):
        error = 100 * (table[name] / (COMPLIANCE_SHARES[name] * table["iref"]) - 1)
    if not np.all(np.isfinite(error)):
        raise measure.MeasurementError("compliance sweep holds a value that is not finite")
    return error


LOOPS = ("up", "feed", "dn", "trim")


def loop_table(table, loop):
    part = lambda name: table[f"{name}_{loop}_re"] + 1j * table[f"{name}_{loop}_im"]
    return measure.tian_loop_gain(part("ga"), part("gc"), part("ia"), part("ic"))


def stab_figures(folder):
    """DC gain in dB, unity-gain frequency and phase margin of each loop."""
    names = ["hz"] + [f"{name}_{loop}_{part}" for loop in LOOPS
                      for name in ("ga", "gc", "ia", "ic") for part in ("re", "im")]
    table = read_table(Path(folder) / "stab.txt", names)
    return {loop: measure.loop_figures(table["hz"], loop_table(table, loop)) for loop in LOOPS}


def trim_share(code):
    return (TRIM_OFFSET + code) / TRIM_STEPS


def midpoint(signal):
    """Level halfway between the lowest and highest value of a logic signal."""
    return 0.5 * (float(np.min(signal)) + float(np.max(signal)))


def code_at(time, code, instant):
    """The trim code on the pins at `instant`, as an integer."""
    value = measure.value_at(time, code, instant)
    nearest = round(value)
    if abs(value - nearest) > 0.05 or not 0 <= nearest < TRIM_CODES:
        raise measure.MeasurementError(f"code reads {value:.4f} at {instant * 1e6:.4f} us, "
                                       f"not a code from 0 to {TRIM_CODES - 1}")
    return int(nearest)


def trim_curves(table):
    """Signed DNL of each step and INL of each code over a dc sweep of the code, in LSB of iref/16.

    Each step is judged in the LSB of its upper code, so dnl[k] belongs to code k + 1.
    """
    code, iref, current = (np.asarray(table[name], dtype=float) for name in ("code", "iref", "trim"))
    if not all(np.all(np.isfinite(column)) for column in (code, iref, current)):
        raise measure.MeasurementError("the code sweep holds a value that is not finite")
    if len(code) != TRIM_CODES or np.any(np.abs(code - np.arange(TRIM_CODES)) > 1e-6):
        raise measure.MeasurementError(f"the sweep is not the codes 0 to {TRIM_CODES - 1} in order")
    if np.any(iref <= 0):
        raise measure.MeasurementError("iref is not positive over the sweep")
    lsb = iref / TRIM_STEPS
    ideal = trim_share(np.arange(TRIM_CODES)) * iref
    return {"current": current, "iref": iref, "ideal": ideal,
            "dnl": np.diff(current) / lsb[1:] - 1, "inl": (current - ideal) / lsb}


def trim_linearity(table):
    """Linearity of the trim DAC over a dc sweep of its code, in LSB of iref/16 at each point."""
    curves = trim_curves(table)
    current, lsb, ideal = curves["current"], curves["iref"] / TRIM_STEPS, curves["ideal"]
    dnl, inl = np.abs(curves["dnl"]), np.abs(curves["inl"])
    dnl_code = int(np.argmax(dnl)) + 1
    inl_code = int(np.argmax(inl))
    return {
        "dnl_lsb": float(dnl[dnl_code - 1]),
        "inl_lsb": float(inl[inl_code]),
        "half_lsb": abs((current[2] - current[0]) / lsb[2] - 2),
        "quarter_lsb": abs((current[1] - current[0]) / lsb[1] - 1),
        "nonmonotonic": int(np.count_nonzero(np.diff(current) < 0)),
        "err_trim31_pct": abs(100 * (current[-1] / ideal[-1] - 1)),
        "dnl_worst_code": dnl_code,
        "inl_worst_code": inl_code,
    }


def trim_step_figures(table, final_window=0.5e-6, before=0.2e-6, after=2e-6):
    """Settling of the trim output and the kick on the fixed outputs after code writes."""
    time = table["time"]
    writes = measure.pulses(time, table["we"], 0.5 * table["vdd"][-1])
    if len(writes) != len(STEP_WRITES):
        raise measure.MeasurementError(f"found {len(writes)} write pulses on we, "
                                       f"not the {len(STEP_WRITES)} of the codes {STEP_WRITES}")
    rises = [rise for rise, _ in writes]
    stops = rises[1:] + [float(time[-1])]
    codes = (TRIM_RESET, *STEP_WRITES)
    figures = {}

    # settle each step to half an LSB of its final value
    for label, index in (("up", 1), ("down", 2), ("mid", 4)):
        edge, stop = rises[index], stops[index]
        if not stop - final_window > writes[index][1]:
            raise measure.MeasurementError(f"the {label} step at {edge * 1e6:.4f} us leaves less than "
                                           f"{final_window * 1e6} us for its final value")
        final = measure.interval_mean(time, table["trim"], stop - final_window, stop)
        lsb = measure.interval_mean(time, table["iref"], stop - final_window, stop) / TRIM_STEPS
        if not lsb > 0:
            raise measure.MeasurementError(f"iref is not positive before {stop * 1e6:.4f} us")
        settle = measure.settle_within(time, table["trim"], edge, stop, final, 0.5 * lsb)
        print(f"trim_step: {label} step from code {codes[index]} to {codes[index + 1]} at {edge * 1e6:.4f} us "
              f"ends at {final * 1e6:.4f} uA and settles in {settle * 1e6:.4f} us", file=sys.stderr)
        figures[f"t_settle_{label}_us"] = settle

    # kick on the fixed outputs and vgn over the two full-scale steps
    kicks = {name: 0.0 for name in OUTPUTS}
    excursion = 0.0
    for index in (1, 2):
        edge = rises[index]
        if edge - before < time[0] or edge + after > time[-1]:
            raise measure.MeasurementError(f"the window around the write at {edge * 1e6:.4f} us "
                                           f"runs past the table")
        if edge + after > stops[index]:
            raise measure.MeasurementError(f"the write at {edge * 1e6:.4f} us is followed by another "
                                           f"within {after * 1e6} us")
        for name in OUTPUTS:
            reference = measure.interval_mean(time, table[name], edge - before, edge)
            if reference == 0:
                raise measure.MeasurementError(f"{name} is zero before the write at {edge * 1e6:.4f} us")
            change = 100 * measure.largest_change(time, table[name], edge, edge + after, reference) / abs(reference)
            print(f"trim_step: {name} moves {change:.4f}% after the write at {edge * 1e6:.4f} us", file=sys.stderr)
            kicks[name] = max(kicks[name], change)
        reference = measure.interval_mean(time, table["vgn"], edge - before, edge)
        excursion = max(excursion, measure.largest_change(time, table["vgn"], edge, edge + after, reference))
    for name in OUTPUTS:
        figures[f"kick_{KEYS[name]}_pct"] = kicks[name]
    figures["vgn_excursion_mv"] = 1e3 * excursion
    return figures


def trim_reading(table, code, instant):
    """The trim output and its share at a code, both at one instant."""
    current = measure.value_at(table["time"], table["trim"], instant)
    return current, trim_share(code) * measure.value_at(table["time"], table["iref"], instant)


def trim_checks(table, before=0.2e-6):
    """Items checked and passed on the trim output of the macro bench.

    Each write is read just before the next write, sleep or the end. Sleep
    must cut the output, and the last code written before sleep must hold
    after wake.
    """
    time, half, sleep_at, wake_at = sleep_and_wake(table)
    writes = measure.pulses(time, table["we"], half)
    if not writes:
        raise measure.MeasurementError("no write pulse on we")
    end = float(time[-1])
    results = []
    last_code = None

    # read each write before the next event
    for index, (rise, fall) in enumerate(writes):
        if rise < wake_at and fall > sleep_at - before:
            raise measure.MeasurementError(f"the write at {rise * 1e6:.4f} us falls in sleep")
        code = code_at(time, table["code"], 0.5 * (rise + fall))
        stop = writes[index + 1][0] if index + 1 < len(writes) else end
        if rise < sleep_at:
            stop = min(stop, sleep_at)
            last_code = code
        read_at = stop - before
        if not read_at > fall:
            raise measure.MeasurementError(f"the write at {rise * 1e6:.4f} us leaves no time to read it")
        current, share = trim_reading(table, code, read_at)
        good = measure.within_share(current, share, AWAKE_TOLERANCE)
        print(f"macro: trim at code {code}, written at {rise * 1e6:.4f} us, reads {current * 1e6:.4f} uA "
              f"for {share * 1e6:.4f} uA, {'right' if good else 'wrong'}", file=sys.stderr)
        results.append(good)
    if last_code is None:
        raise measure.MeasurementError("no code is written before sleep")

    # cut in sleep
    current, share = trim_reading(table, last_code, wake_at - before)
    good = measure.below_share(current, share, ASLEEP_TOLERANCE)
    print(f"macro: trim asleep at {current * 1e9:.3f} nA, {'right' if good else 'wrong'}", file=sys.stderr)
    results.append(good)

    # held after wake
    later = [rise for rise, _ in writes if rise > wake_at]
    instant = (later[0] if later else end) - before
    if not instant > wake_at:
        raise measure.MeasurementError("no time to read the held code after wake")
    current, share = trim_reading(table, last_code, instant)
    good = measure.within_share(current, share, AWAKE_TOLERANCE)
    print(f"macro: trim after wake reads {current * 1e6:.4f} uA for code {last_code} at "
          f"{share * 1e6:.4f} uA, {'held' if good else 'not held'}", file=sys.stderr)
    results.append(good)
    return len(results), sum(results)


def active_figures(table, settle_edges=5, least=2):
    """Supply current at each written code, over whole clock periods once the write has settled."""
    time = table["time"]
    writes = measure.pulses(time, table["we"], midpoint(table["we"]))
    codes = [code_at(time, table["code"], 0.5 * (rise + fall)) for rise, fall in writes]
    if codes != list(ACTIVE_CODES):
        raise measure.MeasurementError(f"the writes carry the codes {codes}, not {list(ACTIVE_CODES)}")
    edges = measure.edge_times(time, table["clk"], midpoint(table["clk"]), rising=True)
    supplies = {}
    for index, ((rise, fall), code) in enumerate(zip(writes, codes)):
        stop = writes[index + 1][0] if index + 1 < len(writes) else float(time[-1])
        inside = [edge for edge in edges if fall < edge < stop]
        periods = len(inside) - settle_edges
        if periods < least:
            raise measure.MeasurementError(f"code {code}: {max(periods, 0)} whole clock periods after "
                                           f"the settling edges, fewer than {least}")
        begin, end = inside[settle_edges - 1], inside[-1]
        supplies[code] = measure.interval_mean(time, table["idd"], begin, end)
        print(f"active: code {code}, {periods} clock periods from {begin * 1e6:.4f} us to "
              f"{end * 1e6:.4f} us, {supplies[code] * 1e6:.4f} uA", file=sys.stderr)
    return supplies


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "wake", "ramp", "sleep", "leak", "macro", "stab", "compliance",
                                          "trim", "trim_step", "active"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        if args.bench == "dc":
            found = headroom.read_margins(folder)
            for (amplifier, role), (margin, device, count) in found.items():
                print(f"headroom: {amplifier} {role}, {count} devices, least {margin:.1f} mV at {device}",
                      file=sys.stderr)
            for (amplifier, role), (margin, _, _) in found.items():
                print(f"sat_{amplifier}_{role}_mv = {margin:.2f}")
        elif args.bench in ("wake", "ramp"):
            table = read_table(folder / f"{args.bench}.txt", ["time", "vdd", "pd", *SETTLING])
            start, settle = settle_figure(table, None if args.bench == "wake" else "vdd")
            print(f"t_start_us = {start * 1e6:.4f}")
            print(f"t_settle_us = {settle * 1e6:.4f}")
        elif args.bench == "sleep":
            names = ["time", "pd", "clk", "idd", *OUTPUTS, "trim"]
            supplies, leaks = sleep_runs({code: read_table(folder / f"sleep_{code}.txt", names)
                                          for code in SLEEP_CODES})
            print(f"idd_pd_ua = {max(supplies.values()) * 1e6:.5f}")
            for code in SLEEP_CODES:
                print(f"idd_pd_code{code}_ua = {supplies[code] * 1e6:.5f}")
            for name in (*OUTPUTS, "trim"):
                print(f"leak_{KEYS[name]}_na = {leaks[name] * 1e9:.6f}")
        elif args.bench == "leak":
            names = ["time", "pd", *OUTPUTS, "trim"]
            leaks = leak_runs({code: read_table(folder / f"leak_{code}.txt", names) for code in SLEEP_CODES})
            for name in (*OUTPUTS, "trim"):
                print(f"leak_{KEYS[name]}_na = {leaks[name] * 1e9:.6f}")
        elif args.bench == "macro":
            table = read_table(folder / "macro.txt", ["time", "vdd", "pd", "iref", *OUTPUTS, "trim", "we", "code"])
            print(f"outputs_ok = {outputs_ok(table)}")
            checked, passed = trim_checks(table)
            print(f"trim_checks = {checked}")
            print(f"trim_ok = {passed}")
            print(f"trim_wrong = {checked - passed}")
        elif args.bench == "compliance":
            sweeps = [read_table(folder / f"compliance_{source}", ["iref", *OUTPUTS, "trim"])
                      for source in ("vup", "vdn", "v5u", "v2u5", "vtrim")]
            worst = compliance_errors(sweeps)
            for name in COMPLIANCE_SHARES:
                print(f"worst_{KEYS[name]}_pct = {worst[name]:.5f}")
        elif args.bench == "trim":
            figures = trim_linearity(read_table(folder / "trim.txt", ["code", "iref", "trim"]))
            for name, value in figures.items():
                print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6f}")
        elif args.bench == "trim_step":
            names = ["time", "vdd", "we", "trim", "iref", *OUTPUTS, "vgn"]
            for name, value in trim_step_figures(read_table(folder / "trim_step.txt", names)).items():
                scale = 1e6 if name.endswith("_us") else 1.0
                print(f"{name} = {value * scale:.5f}")
        elif args.bench == "active":
            supplies = active_figures(read_table(folder / "active.txt", ["time", "clk", "we", "idd", "code"]))
            for code in ACTIVE_CODES:
                print(f"idd_code{code}_ua = {supplies[code] * 1e6:.5f}")
            print(f"idd_ua = {max(supplies.values()) * 1e6:.5f}")
        else:
            for loop, (gain_db, unity, margin) in stab_figures(folder).items():
                print(f"loop_gain_{loop}_db = {gain_db:.2f}")
                print(f"f_unity_{loop}_mhz = {unity / 1e6:.4f}")
                print(f"pm_{loop}_deg = {margin:.2f}")
    except measure.MeasurementError as error:
        print(f"post: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
