"""Recorded runs outside CI: the corner grid and the mismatch runs"""

import argparse
import csv
import datetime
import io
import json
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from alertbias import figures, mismatch
from alertbias.measure import MeasurementError, finite

ROOT = Path(__file__).resolve().parent.parent
VERDICTS = {"PASS": 0, "OPEN": 0, "FAIL": 1}
MISMATCH_OUTPUTS = (("iout_up", "dev_up_pct"), ("iout_dn", "dev_dn_pct"),
                    ("iout_5u", "dev_5u_pct"), ("iout_2u5", "dev_2u5_pct"))


def run(command):
    """Run a signoff command from the project's root, echoing its output."""
    print(f"record: running {' '.join(command)}", flush=True)
    try:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError as error:
        raise MeasurementError(f"{command[0]} is not installed") from error
    lines = []
    for line in process.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        lines.append(line)
    return process.wait(), "".join(lines)


def load_config(path, root=None):
    """A signoff configuration with its includes merged, lists joined."""
    root = ROOT if root is None else Path(root)
    path = root / path
    if not path.is_file():
        raise MeasurementError(f"no configuration at {path}")
    config = tomllib.loads(path.read_text())
    includes = config.pop("include", [])
    merged = {}
    for include in [includes] if isinstance(includes, str) else includes:
        for key, value in load_config(include, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    return ", ".join(parts)


def split_where(where):
    """Corner name and the rest of a values.csv 'where' field."""
    corner, _, rest = where.replace(",", " ", 1).partition(" ")
    return corner, rest.strip()


def value_grid(rows, corners):
    """Values by (row, qualifier) and corner, in the order of the table."""
    grid = {}
    for row in rows:
        corner, qualifier = split_where(row["where"])
        if corner not in corners:
            raise MeasurementError(f"value of {row['row']} at unknown corner {corner!r}")
        try:
            value = float(row["value"])
        except ValueError:
            raise MeasurementError(f"value of {row['row']} at {corner} is {row['value']!r}") from None
        cells = grid.setdefault((row["row"], qualifier), {})
        cells.setdefault(corner, []).append(f"{value:.5g}")
    return grid


def value_lines(rows, corners):
    """Rows of a values.csv as (figure, condition, corner, value, unit), checked."""
    lines = []
    for row in rows:
        corner, condition = split_where(row["where"])
        if corner not in corners:
            raise MeasurementError(f"value of {row['row']} at unknown corner {corner!r}")
        try:
            float(row["value"])
        except ValueError:
            raise MeasurementError(f"value of {row['row']} at {corner} is {row['value']!r}") from None
        lines.append((row["row"], condition, corner, row["value"], row["unit"]))
    return lines


def csv_text(comments, columns, lines):
    """CSV with leading '#' comment lines."""
    buffer = io.StringIO()
    for comment in comments:
        buffer.write(f"# {comment}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(columns)
    writer.writerows(lines)
    return buffer.getvalue()


def header(title, target, command, date, source, lines):
    lines += [f"# {title}", ""]
    lines += ["| Run | |", "|---|---|", f"| Written by | `make {target}` |",
              f"| Command | `{' '.join(command)}` |",
              f"| Date | {date} |", f"| Source | {source} |", ""]


SIGN_OFF_CORNERS = ("tt", "ss_cold", "ff_hot")


def grid_text(corners):
    """Paragraph of the corners record that describes the grid."""
    grid = [corner for corner in corners if corner["name"] not in SIGN_OFF_CORNERS]
    missing = [name for name in SIGN_OFF_CORNERS if name not in {corner["name"] for corner in corners}]
    if missing:
        raise MeasurementError(f"the configuration lacks the sign-off corners {missing}")
    passives = [f"`{corner['name']}`" for corner in grid if "res" in corner or "cap" in corner]
    text = (f"Every row of the specification is run at the three sign-off corners and at the {len(grid)} "
            "corners of the grid, each at the corners that it names, save the DAC's three mismatch rows, "
            "whose 50-sample run at ss_cold is made once, in `signoff run signoff/alertbias.toml`. The grid "
            "holds every combination of the kit's `ss`, `ff`, `sf` and `fs` with -40 C and 85 C and with "
            "1.62 V and 1.98 V that is not already a sign-off corner")
    if passives:
        text += (f", and {', '.join(passives[:-1]) + ' and ' if len(passives) > 1 else ''}{passives[-1]} "
                 "set the resistors and capacitors against their transistors")
    return text + "."


def record_corners(config, output, table=None):
    command = ["signoff", "run", config]
    name = Path(config).stem
    report_path = ROOT / "build" / "signoff" / name / "report.json"
    # run, then read the report that this run left
    report_path.unlink(missing_ok=True)
    date = datetime.date.today().isoformat()
    code, _ = run(command)
    if code not in (0, 1):
        raise MeasurementError(f"signoff run exited with {code}, so no record is written")
    if not report_path.is_file():
        raise MeasurementError(f"signoff run left no report at {report_path}")
    report = json.loads(report_path.read_text())
    verdict = report.get("verdict")
    if VERDICTS.get(verdict) != code:
        raise MeasurementError(f"verdict {verdict!r} does not go with exit status {code}")

    # gather corners, rows and values
    settings = load_config(config)
    corners = [corner["name"] for corner in settings.get("corner", [])]
    specs = {spec["name"]: spec for spec in settings.get("spec", [])}
    rows = figures.read_values(report_path.parent)
    source = figures.sources(rows, figures.extracted_cells(report_path.parent))
    grid = value_grid(rows, corners)
    value_rows = value_lines(rows, corners)
    spec_items = {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}

    # write the record
    lines = []
    header("Corner grid", "corners", command, date, source, lines)
    lines += [grid_text(settings.get("corner", [])), ""]
    lines += [
        f"The run ended in SIGNOFF {verdict}. A row that misses at a grid corner is mended, or listed "
        f"in signoff/pending under `{name}:spec:ROW`.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in settings.get("corner", []):
        passives = corner.get("res", "typical")
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | "
                     f"{corner['temp']:g} | {passives} |")

    # list checks and misses
    lines += ["", "## Checks", "", "| Check | Status | Failed items |", "|---|---|---|"]
    misses = []
    for check, result in report["checks"].items():
        failed = [item for item in result.get("items", []) if item.get("status") == "fail"]
        misses += [(check, item) for item in failed]
        lines.append(f"| {check} | {result['status']} | {len(failed)} |")

    lines += ["", "## Misses", ""]
    stretch_misses = [note for note in report["checks"].get("spec", {}).get("notes", [])
                      if note.startswith("stretch row") and "missed" in note]
    if not misses and not stretch_misses:
        lines.append("Nothing missed.")
    for check, item in misses:
        lines.append(f"- {check} {item['name']}: {item.get('text', '')}")
    for note in stretch_misses:
        lines.append(f"- {note} (gates nothing)")

    lines += ["", "## Planted faults", ""]
    faults = report["checks"].get("faults", {}).get("items", [])
    if not faults:
        lines.append("No fault was run.")
    for item in faults:
        lines.append(f"- {item['name']}, {item['status']}: {item.get('text', '')}")

    # tabulate every row by corner
    lines += ["", "## Figures by corner", "",
              "| Row | Limit | Unit | " + " | ".join(corners) + " | Status |",
              "|---|---|---|" + "---|" * len(corners) + "---|"]
    for (row, qualifier), cells in grid.items():
        spec = specs.get(row, {})
        label = f"{row} ({qualifier})" if qualifier else row
        status = spec_items[row]["status"] if row in spec_items else (
            "stretch" if spec.get("stretch") else "")
        values = [" / ".join(cells.get(corner, [])) for corner in corners]
        lines.append(f"| {label} | {limit_text(spec)} | {spec.get('unit', '')} | "
                     + " | ".join(values) + f" | {status} |")
    unmeasured = [row for row, item in spec_items.items() if row not in {key[0] for key in grid}]
    for row in unmeasured:
        lines.append(f"| {row} | {limit_text(specs.get(row, {}))} | {specs.get(row, {}).get('unit', '')} | "
                     + " | ".join("" for _ in corners) + f" | {spec_items[row]['status']} |")

    write(output, lines)

    # write the machine-readable table beside it
    if table:
        comments = ["Generated by make corners (python3 -m alertbias.record corners), do not edit.",
                    f"Command: {' '.join(command)}, run {date}, ended in SIGNOFF {verdict}.",
                    f"Source: {source}.",
                    "One line per value of every row at every corner; condition is the row's own "
                    "setting, such as temp=-40."]
        write_text(table, csv_text(comments, ["figure", "condition", "corner", "value", "unit"], value_rows))
    return verdict


def sim_command(config, bench, corner, count, out, jobs=2):
    return ["signoff", "sim", config, bench, "--corner", corner, "--samples", str(count),
            "-j", str(jobs), "--out", out]


def sample_run(config, bench, corner, count, out):
    """Mismatch samples of one bench at one corner, and the same bench with mismatch off."""
    names = [name for _, name in MISMATCH_OUTPUTS]

    # run the bench once with mismatch off, for the record's nominal figures
    nominal_out = f"{out}-nominal"
    nominal_command = sim_command(config, bench, corner, 0, nominal_out)
    code, _ = run(nominal_command)
    if code != 0:
        raise MeasurementError(f"signoff sim exited with {code} with mismatch off, so no record is written")
    nominal = figures.require(figures.read_run(figures.bench_run(ROOT / nominal_out, bench, corner)), names,
                              f"{nominal_out} ({bench} at {corner})")

    # run the samples, then read them and signoff's spreads
    command = sim_command(config, bench, corner, count, out)
    code, text = run(command)
    if code != 0:
        raise MeasurementError(f"signoff sim exited with {code}, so no record is written")
    spread = mismatch.spreads(text, bench, corner)
    samples = [figures.read_run(folder) for folder in figures.sample_runs(ROOT / out, bench, corner)]
    stats = mismatch.statistics(samples, spread, names, count)
    rows = figures.read_values(ROOT / out)
    source = figures.sources(rows, figures.extracted_cells(ROOT / out))
    verdicts = [line.strip() for line in text.splitlines() if line.startswith("row mismatch_up,")]
    return {"corner": corner, "command": command, "nominal_command": nominal_command, "nominal": nominal,
            "samples": samples, "stats": stats, "source": source, "verdicts": verdicts}


def nominal_text(nominal):
    return ", ".join(f"{name}={nominal[name]!r}" for _, name in MISMATCH_OUTPUTS)


def statistics_lines(stats, nominal):
    lines = ["| Output | Figure | Nominal (%) | Mean (%) | Sigma (%) | 3 sigma (%) | Mean - 3 sigma (%) | "
             "Mean + 3 sigma (%) | Least (%) | Greatest (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for pin, name in MISMATCH_OUTPUTS:
        item = stats[name]
        lines.append(f"| {pin} | `{name}` | {nominal[name]:+.5g} | {item['mean']:+.4f} | {item['sigma']:.4g} | "
                     f"{item['three_sigma']:.4g} | {item['low']:+.4f} | {item['high']:+.4f} | "
                     f"{item['least']:+.5g} | {item['greatest']:+.5g} |")
    return lines


def sample_lines(samples, corner=None):
    names = [name for _, name in MISMATCH_OUTPUTS]
    prefix = [corner] if corner else []
    return [prefix + [index] + [repr(sample[name]) for name in names]
            for index, sample in enumerate(samples, start=1)]


def record_mismatch(config, bench, corner, count, output, table=None):
    date = datetime.date.today().isoformat()
    result = sample_run(config, bench, corner, count, "build/mc-lowv")
    if len(result["verdicts"]) != 1:
        raise MeasurementError("signoff sim printed no single verdict of the mismatch_up row")
    command, nominal_command = result["command"], result["nominal_command"]

    # write the record
    lines = []
    header("Mismatch at low supply", "mc-lowv", command, date, result["source"], lines)
    lines[-1:-1] = [f"| Nominal | `{' '.join(nominal_command)}` |"]
    lines += [
        f"The `{bench}` bench is run with {count} fixed-seed mismatch samples at {corner} "
        "(1.62 V, -40 C, slow), and once with mismatch off for the nominal figures. Each figure is the "
        "signed error of an output against its share of the current that enters `iref`. Sigma (to three "
        "significant figures), least and greatest are printed by signoff, the mean is taken over the "
        "samples' own figures, and 3 sigma is three times sigma.",
        "",
    ]
    lines += statistics_lines(result["stats"], result["nominal"])
    lines += ["", "The specification's limit is 1.5% on 3 sigma of `iout_up`. signoff judges it on "
              "the larger end of mean plus or minus 3 sigma:", "", f"    {result['verdicts'][0]}"]
    write(output, lines)

    # write every sample beside it
    if table:
        names = [name for _, name in MISMATCH_OUTPUTS]
        comments = ["Generated by make mc-lowv (python3 -m alertbias.record mc-lowv), do not edit.",
                    f"Command: {' '.join(command)}, run {date}.",
                    f"Source: {result['source']}.",
                    f"Nominal command: {' '.join(nominal_command)}.",
                    f"Nominal: {nominal_text(result['nominal'])}",
                    f"One line per mismatch sample of the {bench} bench at {corner}; each figure is "
                    "the signed error of an output against its share of the current into iref, in %."]
        write_text(table, csv_text(comments, ["sample", *names], sample_lines(result["samples"])))


HEADROOM_ROWS = ("sat_up_pair", "sat_up_load", "sat_feed_pair", "sat_feed_load", "sat_dn_pair", "sat_dn_load")


def read_record(path):
    """Comment lines and rows of a record's CSV table."""
    path = ROOT / path
    if not path.is_file():
        raise MeasurementError(f"no record at {path}")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.DictReader(line for line in lines if line.strip() and not line.startswith("#")))
    return comments, rows


def least_headroom(path, corners, count=2):
    """The corners whose smallest headroom figure in the corners record is least.

    Returns the chosen corners and every corner's smallest figure, least first,
    each as (corner, row, value in mV).
    """
    if len(corners) < count:
        raise MeasurementError(f"{count} corners are to be chosen from {len(corners)}")
    _, rows = read_record(path)
    found = {}
    for number, row in enumerate(rows, start=2):
        if row.get("figure") not in HEADROOM_ROWS:
            continue
        if row.get("corner") not in corners:
            raise MeasurementError(f"{path}: {row['figure']} at unknown corner {row.get('corner')!r}")
        value = finite(row["value"], f"{path}: {row['figure']} at {row['corner']}")
        found.setdefault(row["corner"], []).append((row["figure"], value))
    if not found:
        raise MeasurementError(f"{path} holds no headroom rows ({', '.join(HEADROOM_ROWS)}), so no corner "
                               "can be chosen; rerun make corners with a dc bench that prints them")

    # every corner needs every headroom row
    least = []
    for corner in corners:
        present = {name for name, _ in found.get(corner, [])}
        missing = [name for name in HEADROOM_ROWS if name not in present]
        if missing:
            raise MeasurementError(f"{path} holds no {', '.join(missing)} at {corner}")
        name, value = min(found[corner], key=lambda item: item[1])
        least.append((corner, name, value))
    least.sort(key=lambda item: item[2])

    # a tie across the cut leaves the choice open
    if len(least) > count and least[count - 1][2] == least[count][2]:
        tied = [corner for corner, _, value in least if value == least[count - 1][2]]
        raise MeasurementError(f"{path}: the corners {', '.join(tied)} tie at {least[count - 1][2]:g} mV "
                               f"for the last of {count} places")
    return least[:count], least


def record_mismatch_grid(config, bench, corners_table, count, output, table=None):
    date = datetime.date.today().isoformat()
    settings = load_config(config)
    names = [corner["name"] for corner in settings.get("corner", [])]
    chosen, ranking = least_headroom(corners_table, names)
    comments, _ = read_record(corners_table)
    made_by = [comment for comment in comments if comment.startswith("Command:")]
    if len(made_by) != 1:
        raise MeasurementError(f"{corners_table} has no single '# Command:' line")
    print("record: least headroom at " + ", ".join(f"{corner} ({name} {value:g} mV)"
                                                   for corner, name, value in chosen), flush=True)
    results = [sample_run(config, bench, corner, count, f"build/mc-grid/{corner}") for corner, _, _ in chosen]
    for result in results:
        if len(result["verdicts"]) != 1:
            raise MeasurementError(f"signoff sim printed no single verdict of the mismatch_up row at "
                                   f"{result['corner']}")
    sources = {result["source"] for result in results}
    if len(sources) != 1:
        raise MeasurementError(f"the runs name several sources {sorted(sources)}")
    source = sources.pop()

    # write the record
    lines = ["# Mismatch at the corners of least headroom", "", "| Run | |", "|---|---|",
             "| Written by | `make mc-grid` |"]
    for result in results:
        lines += [f"| Command, {result['corner']} | `{' '.join(result['command'])}` |",
                  f"| Nominal, {result['corner']} | `{' '.join(result['nominal_command'])}` |"]
    lines += [f"| Corners chosen from | `{corners_table}` ({made_by[0][len('Command:'):].strip().rstrip('.')}) |",
              f"| Date | {date} |", f"| Source | {source} |", ""]
    lines += [
        f"The `{bench}` bench is run with {count} fixed-seed mismatch samples at each of the two corners "
        "whose smallest saturation headroom of a loop amplifier (rows "
        + ", ".join(f"`{name}`" for name in HEADROOM_ROWS)
        + f") is least in `{corners_table}`, and once at each with mismatch off for the nominal figures. "
        "Each figure is the signed error of an output against its share of the current that enters `iref`. "
        "Sigma, least and greatest are printed by signoff, the mean is taken over the samples' own figures, "
        "and 3 sigma is three times sigma.",
        "",
        "The specification's limit is 1.5% on 3 sigma of `iout_up`, which `signoff sim` judges on the larger "
        "end of mean plus or minus 3 sigma at each corner below. The sign-off run judges that row at ss_cold "
        "only, so these verdicts gate nothing.",
        "",
        "| Corner | Smallest headroom | Row | Chosen |",
        "|---|---|---|---|",
    ]
    picked = {corner for corner, _, _ in chosen}
    for corner, name, value in ranking:
        lines.append(f"| {corner} | {value:.4g} mV | `{name}` | {'yes' if corner in picked else ''} |")
    for result in results:
        corner = result["corner"]
        lines += ["", f"## {corner}", ""]
        lines += statistics_lines(result["stats"], result["nominal"])
        lines += ["", f"    {result['verdicts'][0]}"]
    write(output, lines)

    # write every sample beside it
    if table:
        output_names = [name for _, name in MISMATCH_OUTPUTS]
        comments = ["Generated by make mc-grid (python3 -m alertbias.record mc-grid), do not edit.",
                    f"Corners chosen from {corners_table}: "
                    + ", ".join(f"{corner} ({name} {value!r} mV)" for corner, name, value in chosen) + "."]
        for result in results:
            comments += [f"Command, {result['corner']}: {' '.join(result['command'])}, run {date}.",
                         f"Nominal command, {result['corner']}: {' '.join(result['nominal_command'])}.",
                         f"Nominal, {result['corner']}: {nominal_text(result['nominal'])}"]
        comments += [f"Source: {source}.",
                     f"One line per mismatch sample of the {bench} bench at each corner; each figure is "
                     "the signed error of an output against its share of the current into iref, in %."]
        values = [line for result in results for line in sample_lines(result["samples"], result["corner"])]
        write_text(table, csv_text(comments, ["corner", "sample", *output_names], values))


TRIM_FIGURES = ("dnl_lsb", "inl_lsb", "nonmonotonic")
TRIM_SPREAD = ("dnl_lsb", "inl_lsb")
TRIM_ROWS = {"mismatch_dnl_trim": "dnl_lsb", "mismatch_inl_trim": "inl_lsb",
             "mismatch_monotonic_trim": "nonmonotonic"}
TRIM_COLUMNS = ["corner", "sample", *TRIM_FIGURES]
TRIM_THREE_SIGMA = "Three sigma:"
ROW_FIGURE = re.compile(rf"^row (\w+), [^:]*: ({mismatch.NUMBER}) ")


SAMPLES_ASKED = re.compile(r"--samples (\d+)\b")


def three_sigma(values):
    """Mean plus three sample sigmas, as signoff's 3sigma statistic of a figure with a max."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"a 3-sigma figure needs two samples or more, not {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a sample figure is not finite")
    return float(np.mean(values) + 3 * np.std(values, ddof=1))


def read_trim_record(path, corner="ss_cold"):
    """The DAC's mismatch record as make mc-trim writes it: its source, every sample, and the
    3-sigma figures, which must follow from the samples."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no record of the DAC's mismatch run at {path}; make mc-trim writes it")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = list(csv.reader(line for line in lines if line.strip() and not line.startswith("#")))
    if not rows or rows[0] != TRIM_COLUMNS:
        raise MeasurementError(f"{path}: columns are {rows[0] if rows else None}, expected {TRIM_COLUMNS}")

    def comment(key):
        found = [text[len(key):].strip() for text in comments if text.startswith(key)]
        if len(found) != 1:
            raise MeasurementError(f"{path}: no single '# {key}' line")
        return found[0]

    # the samples that the command asked for, in order
    command = comment("Command:")
    asked = SAMPLES_ASKED.search(command)
    if asked is None or f"trim --corner {corner} " not in command:
        raise MeasurementError(f"{path}: the '# Command:' line is no run of the trim bench at {corner} with its samples")
    count = int(asked.group(1))
    if count < 2 or len(rows) - 1 != count:
        raise MeasurementError(f"{path}: {len(rows) - 1} samples, the command asked for {count}")
    samples = []
    for number, row in enumerate(rows[1:], start=1):
        where = f"{path}: sample line {number}"
        if len(row) != len(TRIM_COLUMNS) or row[0] != corner or row[1] != str(number):
            raise MeasurementError(f"{where} is {row}, expected {corner}, sample {number} and three figures")
        sample = {name: finite(text, f"{where}: {name}") for name, text in zip(TRIM_FIGURES, row[2:])}
        if any(value < 0 for value in sample.values()) or sample["nonmonotonic"] != int(sample["nonmonotonic"]):
            raise MeasurementError(f"{where}: {row[2:]} are not magnitudes and a whole count")
        samples.append(sample)

    # the stated 3-sigma figures must be those of the samples
    spread = {name: three_sigma([sample[name] for sample in samples]) for name in TRIM_SPREAD}
    stated = comment(TRIM_THREE_SIGMA)
    for name in TRIM_SPREAD:
        match = re.search(rf"\b{name}=({mismatch.NUMBER})", stated)
        if not match or abs(float(match.group(1)) - spread[name]) > 1e-9 * max(spread[name], 1e-12):
            raise MeasurementError(f"{path}: the 3-sigma {name} of the '# Three sigma:' line is not that of the samples")
    return {"source": comment("Source:").rstrip("."), "three_sigma": spread, "samples": samples,
            "nonmonotonic": int(max(sample["nonmonotonic"] for sample in samples))}


def trim_verdicts(text):
    """signoff's line and figure of each of the DAC's mismatch rows."""
    found = {}
    for row in TRIM_ROWS:
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(f"row {row},")]
        if len(lines) != 1:
            raise MeasurementError(f"signoff sim printed {len(lines)} verdicts of the {row} row, expected one")
        match = ROW_FIGURE.match(lines[0])
        if not match or match.group(1) != row:
            raise MeasurementError(f"verdict not understood: {lines[0]!r}")
        found[row] = (lines[0], float(match.group(2)))
    return found


def record_trim_mismatch(config, bench, corner, count, output, table):
    date = datetime.date.today().isoformat()
    out = "build/mc-trim"
    command = sim_command(config, bench, corner, count, out, jobs=3)

    # a missed row ends the run in 1, and is recorded like a met one
    code, text = run(command)
    if code not in (0, 1):
        raise MeasurementError(f"signoff sim exited with {code}, so no record is written")
    verdicts = trim_verdicts(text)
    folders = figures.sample_runs(ROOT / out, bench, corner)
    if len(folders) != count:
        raise MeasurementError(f"{len(folders)} sample runs, {count} asked for")
    samples = [figures.require(figures.read_run(folder), TRIM_FIGURES, str(folder)) for folder in folders]
    for folder, sample in zip(folders, samples):
        if sample["nonmonotonic"] != int(sample["nonmonotonic"]) or sample["nonmonotonic"] < 0:
            raise MeasurementError(f"{folder}: nonmonotonic is {sample['nonmonotonic']!r}, not a count")
    rows = figures.read_values(ROOT / out)
    source = figures.sources(rows, figures.extracted_cells(ROOT / out))

    # the samples' own 3 sigma must be signoff's
    spread = {name: three_sigma([sample[name] for sample in samples]) for name in TRIM_SPREAD}
    worst = max(int(sample["nonmonotonic"]) for sample in samples)
    for row, name in TRIM_ROWS.items():
        mine = spread.get(name, worst)
        theirs = verdicts[row][1]
        if abs(mine - theirs) > 1e-4 * max(abs(theirs), 1e-3):
            raise MeasurementError(f"the samples give {name} {mine:.6g}, signoff's {row} row {theirs:.6g}")

    # write the record
    lines = []
    header("Mismatch of the trim DAC", "mc-trim", command, date, source, lines)
    lines += [
        f"The `{bench}` bench sweeps the trim code from 0 to 31 in each of {count} fixed-seed mismatch samples "
        f"at {corner} (1.62 V, -40 C, slow). DNL is each step's error in the LSB of its upper code, INL each "
        "code's error against (4 + code) x Iref / 16, and each sample's figure is the largest magnitude over "
        "the codes. The 3-sigma figure is the samples' mean plus three sample sigmas, which is the figure that "
        "signoff judges for these rows, and the mismatch runs of the sign-off configuration use the same seeds. "
        "`doc/results/mc-trim.csv` holds every sample.",
        "",
        "| Figure | Mean (LSB) | Sigma (LSB) | 3 sigma (LSB) | Least (LSB) | Greatest (LSB) |",
        "|---|---|---|---|---|---|",
    ]
    for name in TRIM_SPREAD:
        values = [sample[name] for sample in samples]
        lines.append(f"| `{name}` | {statistics.fmean(values):.5f} | {statistics.stdev(values):.5f} | "
                     f"{spread[name]:.5f} | {min(values):.5f} | {max(values):.5f} |")
    falling = sum(1 for sample in samples if sample["nonmonotonic"] > 0)
    lines += ["", f"Samples with a falling code: {falling} of {count}, with at most {worst} such codes in one.",
              "", "signoff's verdicts of the rows:", ""]
    lines += [f"    {verdicts[row][0]}" for row in TRIM_ROWS]
    write(output, lines)

    # write every sample beside it
    comments = ["Generated by make mc-trim (python3 -m alertbias.record mc-trim), do not edit.",
                f"Command: {' '.join(command)}, run {date}.",
                f"Source: {source}.",
                f"{TRIM_THREE_SIGMA} " + ", ".join(f"{name}={spread[name]!r}" for name in TRIM_SPREAD)
                + " (mean plus three sample sigmas)."]
    comments += [f"Verdict: {verdicts[row][0]}" for row in TRIM_ROWS]
    comments.append(f"One line per mismatch sample of the {bench} bench at {corner}; dnl_lsb and inl_lsb are "
                    "the largest magnitudes over the codes in LSB, nonmonotonic the count of falling codes.")
    values = [[corner, index, repr(sample["dnl_lsb"]), repr(sample["inl_lsb"]), int(sample["nonmonotonic"])]
              for index, sample in enumerate(samples, start=1)]
    write_text(table, csv_text(comments, TRIM_COLUMNS, values))


def write(output, lines):
    write_text(output, "\n".join(lines) + "\n")


def write_text(output, text):
    path = ROOT / output
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"record: wrote {output}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=["corners", "mc-lowv", "mc-grid", "mc-trim"])
    args = parser.parse_args(argv)
    try:
        if args.what == "corners":
            verdict = record_corners("signoff/corners.toml", "doc/results/corners.md",
                                     "doc/results/corners.csv")
            print(f"record: corners run ended in SIGNOFF {verdict}, recorded")
        elif args.what == "mc-lowv":
            record_mismatch("signoff/alertbias.toml", "dc", "ss_cold", 200, "doc/results/mc-lowv.md",
                            "doc/results/mc-lowv.csv")
        elif args.what == "mc-trim":
            record_trim_mismatch("signoff/alertbias.toml", "trim", "ss_cold", 50, "doc/results/mc-trim.md",
                                 "doc/results/mc-trim.csv")
        else:
            record_mismatch_grid("signoff/corners.toml", "dc", "doc/results/corners.csv", 50,
                                 "doc/results/mc-grid.md", "doc/results/mc-grid.csv")
    except (MeasurementError, OSError, ValueError, KeyError) as error:
        print(f"record: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
