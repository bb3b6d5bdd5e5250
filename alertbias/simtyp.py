"""The whole macro at typical in plain ngspice"""

import re
import sys
from pathlib import Path

from alertbias import post, spice

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["ref_cell", "up_feed", "up_core", "dn_loop", "div_array", "pd_startup"]
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$")


def deck_for(bench, corner="tt", vdd=1.8):
    process, temp = spice.CORNERS[corner]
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


def run_bench(bench, folder):
    work = Path(folder) / bench
    print(f"sim-typ: running {bench} at tt", flush=True)
    log = spice.run(deck_for(bench), work, name=bench)
    return work, figures(log)


def main(argv=None):
    folder = ROOT / "build" / "sim-typ"
    _, dc = run_bench("dc", folder)
    needed = ["iref_ua", "err_up_pct", "err_dn_pct", "err_5u_pct", "err_2u5_pct", "idd_ua",
              "dev_up_pct", "dev_dn_pct", "dev_5u_pct", "dev_2u5_pct"]
    missing = [name for name in needed if name not in dc]
    if missing:
        print(f"sim-typ: dc bench printed no {missing}", file=sys.stderr)
        return 1
    work, _ = run_bench("wake", folder)
    table = post.read_table(work / "wake.txt", ["time", "vdd", "pd", *post.OUTPUTS])
    _, settle = post.settle_figure(table)

    iref = dc["iref_ua"]
    rows = [("iout_up", "sourced", 1.0, "up"), ("iout_dn", "sunk", 1.0, "dn"),
            ("iout_5u", "sunk", 0.5, "5u"), ("iout_2u5", "sunk", 0.25, "2u5")]
    print()
    print(f"alertbias at tt (1.8 V, 27 C), schematic, reference into iref {iref:.4f} uA")
    print(f"{'output':10} {'kind':8} {'current uA':>11} {'error %':>9}")
    for pin, kind, share, key in rows:
        current = share * iref * (1 + dc[f"dev_{key}_pct"] / 100)
        print(f"{pin:10} {kind:8} {current:11.4f} {dc[f'dev_{key}_pct']:+9.4f}")
    print(f"supply current {dc['idd_ua']:.2f} uA, wake-up {settle * 1e6:.3f} us")
    return 0


if __name__ == "__main__":
    sys.exit(main())
