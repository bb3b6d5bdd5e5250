"""Figures of the transient and loop benches"""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from alertbias import headroom, measure

OUTPUTS = ("up", "dn", "five", "two")
SHARES = {"up": 1.0, "dn": 1.0, "five": 0.5, "two": 0.25}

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
    """Worst settling time of the four outputs after pd falls or the supply ramp ends."""
    time = table["time"]
    if supply_name is None:
        supply = table["vdd"]
        start = measure.single_edge(time, table["pd"], 0.5 * supply[-1], rising=False)
    else:
        supply = table[supply_name]
        start = measure.single_edge(time, supply, 0.999 * supply[-1], rising=True)
    signals = [table[name] for name in OUTPUTS]
    return start, measure.worst_settle_time(time, signals, start)


def outputs_ok(table):
    """Count of outputs right when awake, asleep, and awake again."""
    time = table["time"]
    half = 0.5 * table["vdd"][-1]
    sleep_at = measure.single_edge(time, table["pd"], half, rising=True)
    wake_at = measure.single_edge(time, table["pd"], half, rising=False)
    if not sleep_at < wake_at:
        raise measure.MeasurementError("the macro wakes before it sleeps")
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


def sleep_figures(table, window=5e-6):
    """Supply current and each output's leakage, averaged over the last `window` of sleep."""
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
    print(f"sleep: pd rises at {sleep_at * 1e6:.3f} us, averaging from {begin * 1e6:.3f} us "
          f"to {end * 1e6:.3f} us", file=sys.stderr)
    supply = measure.mean_between(time, table["idd"], begin, end)
    leaks = {name: abs(measure.mean_between(time, table[name], begin, end)) for name in OUTPUTS}
    return supply, leaks


def compliance_errors(tables):
    """Worst error of each output over every sweep, in percent of its share."""
    if not tables:
        raise measure.MeasurementError("no compliance sweeps")
    worst = {name: 0.0 for name in OUTPUTS}
    for table in tables:
        for name in OUTPUTS:
            worst[name] = max(worst[name], float(np.max(np.abs(signed_error(table, name)))))
    return worst


def signed_error(table, name):
    """Error of one output against its share of the reference current, in %."""
    with np.errstate(divide="ignore", invalid="ignore"):
        error = 100 * (table[name] / (SHARES[name] * table["iref"]) - 1)
    if not np.all(np.isfinite(error)):
        raise measure.MeasurementError("compliance sweep holds a value that is not finite")
    return error


LOOPS = ("up", "feed", "dn")


def loop_table(table, loop):
    part = lambda name: table[f"{name}_{loop}_re"] + 1j * table[f"{name}_{loop}_im"]
    return measure.tian_loop_gain(part("ga"), part("gc"), part("ia"), part("ic"))


def stab_figures(folder):
    """DC gain in dB, unity-gain frequency and phase margin of each loop."""
    names = ["hz"] + [f"{name}_{loop}_{part}" for loop in LOOPS
                      for name in ("ga", "gc", "ia", "ic") for part in ("re", "im")]
    table = read_table(Path(folder) / "stab.txt", names)
    return {loop: measure.loop_figures(table["hz"], loop_table(table, loop)) for loop in LOOPS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["dc", "wake", "ramp", "sleep", "macro", "stab", "compliance"])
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
            table = read_table(folder / f"{args.bench}.txt", ["time", "vdd", "pd", *OUTPUTS])
            start, settle = settle_figure(table, None if args.bench == "wake" else "vdd")
            print(f"t_start_us = {start * 1e6:.4f}")
            print(f"t_settle_us = {settle * 1e6:.4f}")
        elif args.bench == "sleep":
            table = read_table(folder / "sleep.txt", ["time", "pd", "idd", *OUTPUTS])
            supply, leaks = sleep_figures(table)
            print(f"idd_pd_ua = {supply * 1e6:.5f}")
            for name, key in zip(OUTPUTS, ("up", "dn", "5u", "2u5")):
                print(f"leak_{key}_na = {leaks[name] * 1e9:.6f}")
        elif args.bench == "macro":
            table = read_table(folder / "macro.txt", ["time", "vdd", "pd", "iref", *OUTPUTS])
            print(f"outputs_ok = {outputs_ok(table)}")
        elif args.bench == "compliance":
            sweeps = [read_table(folder / f"compliance_{source}", ["iref", *OUTPUTS])
                      for source in ("vup", "vdn", "v5u", "v2u5")]
            worst = compliance_errors(sweeps)
            for name, key in zip(OUTPUTS, ("up", "dn", "5u", "2u5")):
                print(f"worst_{key}_pct = {worst[name]:.5f}")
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
