"""Trim logic testbench under Icarus"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ("rtl/trim_ctrl.sv", "rtl/trim_ctrl_tb.sv")
COUNTS = ("failures", "reset_unknowns")


class BenchError(RuntimeError):
    pass


def read_counts(text):
    """The closing counts of the bench, each printed exactly once as 'name = N'."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in COUNTS:
            continue
        if match[1] in found:
            raise BenchError(f"{match[1]} is printed more than once")
        if not re.fullmatch(r"\d+", match[2]):
            raise BenchError(f"{match[1]} is not a count: {match[2]!r}")
        found[match[1]] = int(match[2])
    missing = [name for name in COUNTS if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {', '.join(missing)}")
    return found


def run(command, folder):
    print("logic: " + " ".join(command), file=sys.stderr)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}") from None
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "trim_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    # Build and run the bench
    run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *(str(ROOT / source) for source in SOURCES)], folder)
    output = run(["vvp", "-n", str(image)], folder)
    if "$finish called" not in output:
        raise BenchError("the bench ended without $finish")
    return read_counts(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        counts = simulate(args.dir)
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name in COUNTS:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
