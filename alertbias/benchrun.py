"""Benches in plain ngspice, outside sign-off"""

import argparse
import re
import sys
from pathlib import Path

from alertbias import post, spice

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["ref_cell", "up_feed", "up_core", "dn_loop", "div_array", "pd_startup"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$")


def corner_settings(corner):
    if corner in spice.CORNERS:
        return spice.CORNERS[corner]
    if corner in spice.CROSSINGS:
        return spice.CROSSINGS[corner]
    raise ValueError(f"unknown corner {corner}")


def deck_for(bench, corner):
    process, temp, vdd = corner_settings(corner)
    text = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    header = [text[0], spice.model_line(process), f".temp {temp}", f".param vdd={vdd}"]
    header += [f".include {ROOT / 'cir' / leaf}.sp" for leaf in LEAVES]
    body = []
    for line in text[1:]:
        match = re.match(r"^\.include\s+(\S+)", line)
        if match:
            line = f".include {(ROOT / 'benches' / match.group(1)).resolve()}"
        body.append(line)
    return "\n".join(header + body) + "\n"


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_bench(bench, corner, folder):
    work = Path(folder) / corner / bench
    print(f"bench: running {bench} at {corner}", flush=True)
    log = spice.run(deck_for(bench, corner), work, name=bench)
    return work, figures(log)


def require(found, names, bench):
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"{bench} printed no {missing}")


def typical(folder):
    _, dc = run_bench("dc", "tt", folder)
    require(dc, ["iref_ua", "idd_ua"] + [f"dev_{key}_pct" for key in ("up", "dn", "5u", "2u5")], "dc")
    work, _ = run_bench("wake", "tt", folder)
    table = post.read_table(work / "wake.txt", ["time", "vdd", "pd", *post.OUTPUTS])
    _, settle = post.settle_figure(table)

    iref = dc["iref_ua"]
    print()
    print(f"alertbias at tt (1.8 V, 27 C), schematic, {iref:.4f} uA into iref")
    print(f"{'output':10} {'kind':8} {'current uA':>11} {'error %':>9}")
    for pin, kind, share, key in (("iout_up", "sourced", 1.0, "up"), ("iout_dn", "sunk", 1.0, "dn"),
                                  ("iout_5u", "sunk", 0.5, "5u"), ("iout_2u5", "sunk", 0.25, "2u5")):
        error = dc[f"dev_{key}_pct"]
        print(f"{pin:10} {kind:8} {share * iref * (1 + error / 100):11.4f} {error:+9.4f}")
    print(f"supply current {dc['idd_ua']:.2f} uA, wake-up {settle * 1e6:.3f} us")


def crossings(folder):
    print(f"{'crossing':12} {'err_up %':>9} {'err_dn %':>9} {'err_5u %':>9} {'err_2u5 %':>9} "
          f"{'vgp V':>7} {'feed VDS V':>10} {'PM up':>6} {'PM feed':>7} {'PM dn':>6} "
          f"{'gain up dB':>10} {'gain feed dB':>12} {'gain dn dB':>10}")
    for corner in spice.CROSSINGS:
        _, dc = run_bench("dc", corner, folder)
        require(dc, ["err_up_pct", "err_dn_pct", "err_5u_pct", "err_2u5_pct", "vgp_v",
                     "vds_feed_cascode_v"], "dc")
        work, _ = run_bench("stab", corner, folder)
        loops = post.stab_figures(work)
        print(f"{corner:12} {dc['err_up_pct']:9.4f} {dc['err_dn_pct']:9.4f} {dc['err_5u_pct']:9.4f} "
              f"{dc['err_2u5_pct']:9.4f} {dc['vgp_v']:7.3f} {dc['vds_feed_cascode_v']:10.3f} "
              f"{loops['up'][2]:6.1f} {loops['feed'][2]:7.1f} {loops['dn'][2]:6.1f} "
              f"{loops['up'][0]:10.1f} {loops['feed'][0]:12.1f} {loops['dn'][0]:10.1f}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["typical", "crossings"])
    args = parser.parse_args(argv)
    folder = ROOT / "build" / ("sim-typ" if args.what == "typical" else "crossings")
    try:
        typical(folder) if args.what == "typical" else crossings(folder)
    except (spice.SimulationError, post.measure.MeasurementError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
