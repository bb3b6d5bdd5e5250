"""Figures printed by the benches"""

import csv
import re
from pathlib import Path

from alertbias.measure import MeasurementError, finite

# A bench prints each figure on a line of its own as "name = number"
FIGURE_LINE = re.compile(r"^(\w+)\s*=(.*)$")


def parse(text, source="log"):
    """Return the figures of one log as a dict of name to float."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.group(1), match.group(2).strip()
        figure = finite(value, f"{source}:{number}: {name}")
        if name in found:
            raise MeasurementError(f"{source}:{number}: {name} is printed twice")
        found[name] = figure
    return found


def require(found, names, source):
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source} printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def read_run(folder):
    """Figures of one signoff run folder: the deck's log and its post script's, if any."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise MeasurementError(f"no run log at {log}")
    found = parse(log.read_text(errors="replace"), str(log))
    post = folder / "post.log"
    if post.is_file():
        for name, value in parse(post.read_text(errors="replace"), str(post)).items():
            if name in found:
                raise MeasurementError(f"{post}: {name} is printed by the deck too")
            found[name] = value
    return found


def bench_run(out, bench, corner):
    """Folder that `signoff sim --out OUT` leaves for one bench at one corner."""
    return Path(out) / "spec" / bench / corner


def sample_runs(out, bench, corner):
    """Mismatch sample folders of one bench at one corner, in sample order."""
    folder = Path(out) / "spec" / bench
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    samples = []
    if folder.is_dir():
        for path in folder.iterdir():
            match = pattern.match(path.name)
            if match:
                samples.append((int(match.group(1)), path))
    return [path for _, path in sorted(samples)]


def read_values(out):
    """Rows of the spec/values.csv that a signoff run leaves."""
    path = Path(out) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"no table of values at {path}")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    columns = {"row", "where", "value", "unit", "netlist"}
    if not rows or not columns <= set(rows[0]):
        raise MeasurementError(f"{path} holds no rows with the columns {sorted(columns)}")
    return rows


EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic\s*$")


def extracted_cells(out):
    """Blocks that a run simulated from their extracted layout.

    signoff heads each block of a run's cells.spice with a comment, which says
    "extracted by Magic" for a block that has its layout.
    """
    paths = sorted(Path(out).glob("spec/*/*/cells.spice"))
    if not paths:
        raise MeasurementError(f"no cells.spice under {Path(out) / 'spec'}")
    found = set()
    for path in paths:
        for line in path.read_text().splitlines():
            match = EXTRACTED.match(line)
            if match:
                found.add(match.group(1))
    return sorted(found)


# signoff's netlist field for a command bench, which simulates no cells (the logic bench)
NO_NETLIST = "configured"


def sources(rows, extracted=()):
    """Netlists behind a set of values, such as 'schematic' or 'extracted'.

    A command bench's values name no netlist ('configured') and add none."""
    found = sorted({row["netlist"] for row in rows if row["netlist"] and row["netlist"] != NO_NETLIST})
    if not found:
        raise MeasurementError("the values name no netlist")
    text = ", ".join(found)
    if extracted:
        text += f", with {', '.join(extracted)} from its extracted layout"
    return text
