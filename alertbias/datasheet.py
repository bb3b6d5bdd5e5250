"""alertbias datasheet"""

import argparse
import csv
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from alertbias import figures, measure, post, record
from model import catalogue
from alertbias.measure import MeasurementError, finite

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
OUTPUTS = ("up", "dn", "5u", "2u5")
PINS = {"up": "iout_up", "dn": "iout_dn", "5u": "iout_5u", "2u5": "iout_2u5"}
WAVE_COLUMNS = {"up": "up", "dn": "dn", "5u": "five", "2u5": "two"}
LOOP_NAMES = {"up": "up loop", "feed": "feed loop", "dn": "down loop", "trim": "trim loop"}

MACRO_RUN = "signoff run signoff/alertbias.toml"
CORE_RUN = "signoff run signoff/up_core.toml"
CORNERS_RUN = "make corners"
MISMATCH_RUN = "make mc-lowv"
TRIM_MISMATCH_RUN = "make mc-trim"
MODEL_RUN = "make model"
NOT_RUN = "not run"

# rows of signoff's tables, in the order of the datasheet
MACRO_ROWS = [
    ("error_up", "Systematic error of iout_up"),
    ("error_dn", "Systematic error of iout_dn"),
    ("error_5u", "Systematic error of iout_5u"),
    ("error_2u5", "Systematic error of iout_2u5"),
    ("supply_up", "Change of iout_up from 1.62 V to 1.98 V"),
    ("supply_dn", "Change of iout_dn from 1.62 V to 1.98 V"),
    ("supply_5u", "Change of iout_5u from 1.62 V to 1.98 V"),
    ("supply_2u5", "Change of iout_2u5 from 1.62 V to 1.98 V"),
    ("mismatch_up", "Error of iout_up, mean -/+ 3 sigma"),
    ("phase_margin_up", "Phase margin of the up loop"),
    ("phase_margin_feed", "Phase margin of the feed loop"),
    ("phase_margin_dn", "Phase margin of the down loop"),
    ("loop_gain_up", "DC loop gain of the up loop"),
    ("loop_gain_feed", "DC loop gain of the feed loop"),
    ("loop_gain_dn", "DC loop gain of the down loop"),
    ("wake_pd", "Wake-up time after pd falls, last output within 0.5%"),
    ("wake_ramp", "Start-up time after a 10 us supply ramp ends, last output within 0.5%"),
    ("sleep_current", "Supply current asleep, reference excluded"),
    ("leak_up", "Current of iout_up asleep"),
    ("leak_dn", "Current of iout_dn asleep"),
    ("leak_5u", "Current of iout_5u asleep"),
    ("leak_2u5", "Current of iout_2u5 asleep"),
    ("active_current", "Supply current awake with the outputs loaded, reference excluded"),
    ("noise_up", "Noise of iout_up at 100 kHz, from .noise"),
    ("compliance_up", "Error of iout_up from 0.45 V to 1 V below vdd"),
    ("compliance_dn", "Error of iout_dn, any output from 0.45 V to 1 V from its rail"),
    ("compliance_5u", "Error of iout_5u, any output from 0.45 V to 1 V from its rail"),
    ("compliance_2u5", "Error of iout_2u5, any output from 0.45 V to 1 V from its rail"),
    ("compliance_point_up", "Distance of iout_up from vdd at its load"),
    ("compliance_point_dn", "Distance of iout_dn from vss at its load"),
    ("compliance_point_5u", "Distance of iout_5u from vss at its load"),
    ("compliance_point_2u5", "Distance of iout_2u5 from vss at its load"),
    ("sat_up_pair", "Saturation headroom of the up loop amplifier's input pair"),
    ("sat_up_load", "Saturation headroom of the up loop amplifier's load"),
    ("sat_feed_pair", "Saturation headroom of the feed loop amplifier's input pair"),
    ("sat_feed_load", "Saturation headroom of the feed loop amplifier's load"),
    ("sat_dn_pair", "Saturation headroom of the down loop amplifier's input pair"),
    ("sat_dn_load", "Saturation headroom of the down loop amplifier's load"),
    ("function", "Outputs right when awake, asleep and awake again"),
    ("model_agreement", "Model against transistors, iout_up error over the supply sweep at tt"),
    ("model_tracking", "Model against transistors, iout_up error over the supply sweep, share of its own bound"),
]
# the load of the trim_step bench, beside each of its settling rows
TRIM_HELD = "with iout_trim held 0.45 V above vss at both codes"
TRIM_ROWS = [
    ("error_trim", "Systematic error of iout_trim at the reset code 12"),
    ("supply_trim", "Change of iout_trim at code 12 from 1.62 V to 1.98 V"),
    ("phase_margin_trim", "Phase margin of the trim loop"),
    ("loop_gain_trim", "DC loop gain of the trim loop"),
    ("sat_trim_pair", "Saturation headroom of the trim loop amplifier's input pair"),
    ("sat_trim_load", "Saturation headroom of the trim loop amplifier's load"),
    ("compliance_point_trim", "Distance of iout_trim from vss at its load"),
    ("compliance_trim", "Error of iout_trim at code 31 from 0.45 V to 1 V above vss"),
    ("dnl_trim", "DNL against the ideal transfer, largest magnitude"),
    ("inl_trim", "INL against the ideal transfer, largest magnitude"),
    ("half_trim", "Error of the half stack against half a unit"),
    ("quarter_trim", "Error of the quarter stack against a quarter of a unit"),
    ("monotonic_trim", "Codes whose current falls"),
    ("mismatch_dnl_trim", "DNL, mean -/+ 3 sigma"),
    ("mismatch_inl_trim", "INL, mean -/+ 3 sigma"),
    ("mismatch_monotonic_trim", "Codes whose current falls"),
    ("settle_trim_up", f"Settling to 0.5 LSB after a write from code 0 to 31, {TRIM_HELD}"),
    ("settle_trim_down", f"Settling to 0.5 LSB after a write from code 31 to 0, {TRIM_HELD}"),
    ("settle_trim_mid", f"Settling to 0.5 LSB after a write from code 15 to 16, {TRIM_HELD}"),
    ("kick_trim_up", "Change of iout_up within 2 us of a full-scale write"),
    ("kick_trim_dn", "Change of iout_dn within 2 us of a full-scale write"),
    ("kick_trim_5u", "Change of iout_5u within 2 us of a full-scale write"),
    ("kick_trim_2u5", "Change of iout_2u5 within 2 us of a full-scale write"),
    ("leak_trim", "Current of iout_trim asleep, codes 0, 12 and 31"),
    ("trim_sequence", "Codes through the logic outside 1% of their share in the macro run"),
    ("logic_bench", "Failures of the trim logic's self-checking bench"),
    ("logic_reset", "Unknown or floating outputs of the trim logic after reset"),
    ("model_trim_tracking", "Model against transistors, 3-sigma DNL over mismatch, share of the transistors' figure"),
    ("flow_violations", "Routing, antenna and unrouted-net violations of the placed and routed logic"),
    ("setup_slack_slow", "Worst setup slack of the logic at 50 MHz, slow Liberty"),
    ("hold_slack_slow", "Worst hold slack of the logic at 50 MHz, slow Liberty"),
    ("setup_slack_fast", "Worst setup slack of the logic at 50 MHz, fast Liberty"),
    ("hold_slack_fast", "Worst hold slack of the logic at 50 MHz, fast Liberty"),
]
CORE_ROWS = [
    ("error_up_extracted", "Systematic error of iout_up, up path with the extracted up_core"),
    ("source_wiring", "Error of iout_up from unequal source wiring of up_core"),
]
OPEN_ROWS = [
    ("open_dn_5u", "Error of iout_5u at 1 V with iout_dn open"),
    ("open_dn_2u5", "Error of iout_2u5 at 1 V with iout_dn open"),
]
# rows that the datasheet shows under another name
SHOWN_ELSEWHERE = {"function_typ": "function", "error_up_stretch": "error_up",
                   "error_dn_stretch": "error_dn", "error_5u_stretch": "error_5u",
                   "error_2u5_stretch": "error_2u5", "error_trim_stretch": "error_trim"}
# rows that a run may lack while they stand in the pending list
OPTIONAL_ROWS = {"model_agreement"}
# rows of the flow bench, timed by OpenSTA on the routed logic with its extracted parasitics
FLOW_ROWS = {"flow_violations", "setup_slack_slow", "setup_slack_fast", "hold_slack_slow", "hold_slack_fast"}
FLOW_SOURCE = "routed logic, OpenSTA with its extracted parasitics"
MODEL_ROWS = {"model_agreement", "model_tracking", "model_trim_tracking"}
FOUR_DIGITS = {"compliance_point_up", "compliance_point_dn", "compliance_point_5u", "compliance_point_2u5",
               "compliance_point_trim"}

UNITS = {"pct": "%", "pa": "pA/rtHz", "pp": "pp"}


class DatasheetError(MeasurementError):
    pass


# number formatting

def number(value, digits=3):
    """A value to `digits` significant figures, in plain decimals."""
    if value == 0:
        return "0"
    text = np.format_float_positional(value, precision=digits, unique=False, fractional=False, trim="-")
    return text.rstrip(".")


def spread(values):
    """Least and greatest of (corner, value) pairs, as (corner, value) each."""
    if not values:
        raise DatasheetError("no values to take a spread of")
    least = min(values, key=lambda item: item[1])
    greatest = max(values, key=lambda item: item[1])
    return least, greatest


# reading the inputs

def source_label(netlist, extracted):
    """Source of a signoff value as the datasheet names it."""
    if netlist == "schematic":
        return ", ".join(["schematic"] + [f"{cell} extracted" for cell in extracted])
    if netlist == "layout":
        return "extracted layout"
    if netlist == "model":
        return "model"
    # a command bench simulates no cells: the logic bench runs the RTL in Icarus
    if netlist == figures.NO_NETLIST:
        return "RTL in Icarus"
    raise DatasheetError(f"values name an unknown netlist {netlist!r}")


RECORD_SOURCE = re.compile(r"^schematic(?:, with (.+) from its extracted layout)?$")


def record_source(text, path):
    """Source line of a record, such as 'schematic, with up_core from its extracted layout'."""
    match = RECORD_SOURCE.match(text.rstrip("."))
    if not match:
        raise DatasheetError(f"{path}: source {text!r} not understood")
    cells = match.group(1).split(", ") if match.group(1) else []
    return source_label("schematic", cells)


def read_csv(path, columns):
    """Comment lines and rows of a CSV with '#' comments; every column must be there."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no table at {path}")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    numbered = [(index, line) for index, line in enumerate(lines, start=1)
                if line.strip() and not line.startswith("#")]
    if not numbered:
        raise DatasheetError(f"{path} is empty")
    parsed = list(csv.reader([line for _, line in numbered]))
    header = [name.strip() for name in parsed[0]]
    missing = [name for name in columns if name not in header]
    if missing:
        raise DatasheetError(f"{path} lacks the columns {missing}")
    rows = []
    for (line_number, _), fields in zip(numbered[1:], parsed[1:]):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{line_number}: {len(fields)} fields, {len(header)} expected")
        rows.append((line_number, dict(zip(header, (field.strip() for field in fields)))))
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return comments, rows


def to_number(text, path, line_number, name):
    return finite(text, f"{path}:{line_number}: {name}", DatasheetError)


def comment_value(comments, key, path):
    found = [comment[len(key) + 1:].strip() for comment in comments if comment.startswith(key + ":")]
    if len(found) != 1:
        raise DatasheetError(f"{path} has no single '# {key}:' line")
    return found[0]


# condition of a sampled row's values while they are gathered
SAMPLES = "samples"


def sample_condition(condition):
    """A sampled row with no statistic is judged in every sample, one line each: one row holds them."""
    return SAMPLES if re.fullmatch(r"sample \d+", condition) else condition


def fold_samples(values):
    """Name each gathered sampled row by its count of samples."""
    for key in [key for key in values if key[1] == SAMPLES]:
        found = values.pop(key)
        values[(key[0], f"every one of {len(found)} samples")] = found


def read_signoff(out):
    """Values of one signoff run by (row, condition), each a list of (corner, value)."""
    out = Path(out)
    path = out / "spec" / "values.csv"
    rows = figures.read_values(out)
    values, units, netlists = {}, {}, {}
    for line_number, row in enumerate(rows, start=2):
        if None in row or None in row.values():
            raise DatasheetError(f"{path}:{line_number}: the line does not hold five fields")
        corner, condition = record.split_where(row["where"])
        value = to_number(row["value"], path, line_number, row["row"])
        values.setdefault((row["row"], sample_condition(condition)), []).append((corner, value))
        units[row["row"]] = row["unit"]
        netlists.setdefault(row["row"], set()).add(row["netlist"])
    fold_samples(values)
    for name, found in netlists.items():
        if len(found) != 1:
            raise DatasheetError(f"{path}: {name} names several netlists {sorted(found)}")
    return {"path": path, "values": values, "units": units,
            "netlists": {name: found.pop() for name, found in netlists.items()}}


def read_corners(path):
    """The corners record: source, corners in order and values by (figure, condition)."""
    comments, rows = read_csv(path, ["figure", "condition", "corner", "value", "unit"])
    source = record_source(comment_value(comments, "Source", path), path)
    corners, values, units = [], {}, {}
    for line_number, row in rows:
        value = to_number(row["value"], path, line_number, row["figure"])
        if row["corner"] not in corners:
            corners.append(row["corner"])
        values.setdefault((row["figure"], sample_condition(row["condition"])), []).append((row["corner"], value))
        units[row["figure"]] = row["unit"]
    fold_samples(values)
    return {"path": Path(path), "source": source, "corners": corners, "values": values, "units": units}


def read_mismatch(path):
    """Every sample of the mismatch record, as arrays by output."""
    names = [f"dev_{output}_pct" for output in OUTPUTS]
    comments, rows = read_csv(path, ["sample", *names])
    source = record_source(comment_value(comments, "Source", path), path)
    samples = {output: [] for output in OUTPUTS}
    for index, (line_number, row) in enumerate(rows, start=1):
        if row["sample"] != str(index):
            raise DatasheetError(f"{path}:{line_number}: sample {row['sample']!r}, {index} expected")
        for output, name in zip(OUTPUTS, names):
            samples[output].append(to_number(row[name], path, line_number, name))
    if len(rows) < 2:
        raise DatasheetError(f"{path} holds fewer than two samples")
    nominal = read_nominal(comment_value(comments, "Nominal", path), names, path)
    return {"path": Path(path), "source": source, "nominal": nominal,
            "samples": {output: np.array(found) for output, found in samples.items()}}


def read_nominal(text, names, path):
    """Figures of a record's '# Nominal:' line, such as 'dev_up_pct=-0.0036, dev_dn_pct=0.0005'."""
    found = {}
    for entry in text.split(","):
        name, equals, value = entry.strip().partition("=")
        if not equals:
            raise DatasheetError(f"{path}: nominal entry {entry.strip()!r} not understood")
        found[name.strip()] = to_number(value.strip(), path, "Nominal", name.strip())
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} gives no nominal {', '.join(missing)}; rerun {MISMATCH_RUN}")
    return {name: found[name] for name in names}


TRIM_MISMATCH = {"dnl_lsb": "mismatch_dnl_trim", "inl_lsb": "mismatch_inl_trim"}


def read_trim_mismatch(path):
    """The DAC's mismatch record, with its source as the datasheet names it."""
    found = record.read_trim_record(path)
    return dict(found, path=Path(path), source=record_source(found["source"], path))


def trim_mismatch_check(trim_mismatch, macro):
    """Differences of the DAC's mismatch record from the sign-off run's own 3-sigma figures, which
    come from the same seeds."""
    differences = []
    for name, row in TRIM_MISMATCH.items():
        keys = [key for key in macro["values"] if key[0] == row]
        if len(keys) != 1:
            raise DatasheetError(f"{macro['path']} holds {len(keys)} sets of {row}, one expected")
        signed_off = max(value for _, value in macro["values"][keys[0]])
        recorded = trim_mismatch["three_sigma"][name]
        if not agrees(recorded, signed_off):
            differences.append(difference(row, f"3-sigma {name}", "ss_cold", [recorded], [signed_off]))
    return {"run": TRIM_MISMATCH_RUN, "differences": differences}


def mismatch_figures(samples):
    """Mean, sigma and the ends of mean -/+ 3 sigma of a set of samples."""
    mean = float(np.mean(samples))
    sigma = float(np.std(samples, ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma}


def model_entry(figure):
    """Position, label, unit and table of a figure of the model."""
    try:
        return catalogue.describe(figure)
    except catalogue.UnknownFigure as error:
        raise DatasheetError(str(error)) from None


def model_label(figure):
    """Label and unit of a figure of the model."""
    _, label, unit, _ = model_entry(figure)
    return label, unit


def read_model(path):
    """The model's figures, by figure and then corner."""
    _, rows = read_csv(path, ["corner", "figure", "value"])
    found = {}
    for line_number, row in rows:
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"{path}:{line_number}: unknown corner {row['corner']!r}")
        try:
            model_label(row["figure"])
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{line_number}: {error}") from None
        value = to_number(row["value"], path, line_number, row["figure"])
        cells = found.setdefault(row["figure"], {})
        if row["corner"] in cells:
            raise DatasheetError(f"{path}:{line_number}: {row['figure']} at {row['corner']} is given twice")
        cells[row["corner"]] = value
    for figure in ("model_yield_pct", "agree_up_pp"):
        if figure not in found:
            raise DatasheetError(f"{path} gives no {figure}")
    return found


def read_model_sweep(path):
    """The supply sweep of the model and the transistors, by (corner, output)."""
    _, rows = read_csv(path, ["corner", "vdd_v", "output", "transistor_pct", "model_pct"])
    found = {}
    for line_number, row in rows:
        if row["corner"] not in CORNERS:
            raise DatasheetError(f"{path}:{line_number}: unknown corner {row['corner']!r}")
        if row["output"] not in OUTPUTS:
            raise DatasheetError(f"{path}:{line_number}: unknown output {row['output']!r}")
        point = [to_number(row[name], path, line_number, name)
                 for name in ("vdd_v", "transistor_pct", "model_pct")]
        found.setdefault((row["corner"], row["output"]), []).append(point)
    sweeps = {}
    for corner in CORNERS:
        for output in OUTPUTS:
            points = found.get((corner, output), [])
            if len(points) < 2:
                raise DatasheetError(f"{path} sweeps {output} at {corner} over {len(points)} points, "
                                     "two or more expected")
            sweeps[corner, output] = np.array(sorted(points))
    return sweeps


def read_area(out):
    path = Path(out) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report at {path}")
    try:
        report = json.loads(path.read_text())
        area = float(report["figures"]["up_core.area_um2"])
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{path} gives no area of up_core ({error})") from None
    return area


DC_FIGURES = ["viref_v"] + [f"dev_{output}_pct" for output in OUTPUTS]


def read_dc(out):
    """Figures that the dc bench of a sign-off run prints at each corner."""
    found = {}
    for corner in CORNERS:
        folder = bench_folder(out, "dc", corner)
        found[corner] = figures.require(figures.read_run(folder), DC_FIGURES, folder / "run.log")
    return found


def bench_folder(out, bench, corner):
    folder = figures.bench_run(out, bench, corner)
    if not folder.is_dir():
        raise DatasheetError(f"no run folder at {folder}")
    return folder


def read_waves(out):
    """Wake, ramp, loop and compliance tables of the three corners."""
    waves = {"wake": {}, "ramp": {}, "stab": {}, "loops": {}, "compliance": {}}
    columns = ["time", "vdd", "pd", *post.SETTLING]
    for corner in CORNERS:
        for bench in ("wake", "ramp"):
            folder = bench_folder(out, bench, corner)
            table = post.read_table(folder / f"{bench}.txt", columns)
            start, settle = post.settle_figure(table, None if bench == "wake" else "vdd")
            waves[bench][corner] = (table, start, settle)
        folder = bench_folder(out, "stab", corner)
        names = ["hz"] + [f"{name}_{loop}_{part}" for loop in post.LOOPS
                          for name in ("ga", "gc", "ia", "ic") for part in ("re", "im")]
        table = post.read_table(folder / "stab.txt", names)
        waves["stab"][corner] = (table["hz"], {loop: post.loop_table(table, loop) for loop in post.LOOPS})
        found = figures.read_run(folder)
        waves["loops"][corner] = figures.require(
            found, [f"{kind}_{loop}_{unit}" for loop in post.LOOPS
                    for kind, unit in (("loop_gain", "db"), ("f_unity", "mhz"))], folder / "post.log")
        folder = bench_folder(out, "compliance", corner)
        waves["compliance"][corner] = {
            output: post.read_table(folder / f"compliance_v{output}", ["iref", *post.OUTPUTS])
            for output in OUTPUTS}
    return waves


FLOW_FIGURES = ["violations", "drc_violations", "antenna_violations", "unrouted_nets", "cells", "instances",
                "tap_cells", "fill_cells", "area_um2", "die_width_um", "die_height_um"] + [
    f"{name}_{corner}_{unit}" for corner in ("slow", "fast") for name, unit in (
        ("setup_slack", "ns"), ("hold_slack", "ns"), ("trim_code_setup", "ns"), ("trim_code_hold", "ns"),
        ("trim_we_setup", "ns"), ("trim_we_hold", "ns"), ("fmax", "mhz"))]


def read_flow(out):
    """Figures of the flow bench, which runs once, in the tt folder of a sign-off run."""
    path = bench_folder(out, "flow", "tt") / "figures.txt"
    if not path.is_file():
        raise DatasheetError(f"no flow figures at {path}")
    return figures.require(figures.parse(path.read_text(), str(path)), FLOW_FIGURES, path)


def full_scale_step(table, before=0.5e-6):
    """The write from code 0 to 31 of the trim_step bench, from half a microsecond before it
    to the next write: time after trim_we rises, iout_trim and the change of iout_dn in %."""
    time = table["time"]
    writes = measure.pulses(time, table["we"], 0.5 * table["vdd"][-1])
    if len(writes) != len(post.STEP_WRITES):
        raise DatasheetError(f"found {len(writes)} write pulses on we, not the {len(post.STEP_WRITES)} "
                             f"of the codes {post.STEP_WRITES}")
    edge, stop = writes[1][0], writes[2][0]
    if edge - before < time[0]:
        raise DatasheetError(f"the table starts less than {before * 1e6} us before the write at {edge * 1e6:.4f} us")
    reference = measure.interval_mean(time, table["dn"], edge - before, edge)
    if not reference > 0:
        raise DatasheetError(f"iout_dn is not positive before the write at {edge * 1e6:.4f} us")
    keep = (time >= edge - before) & (time < stop)
    return {"time": time[keep] - edge, "trim": table["trim"][keep], "dn": 100 * (table["dn"][keep] / reference - 1)}


def read_dac(out):
    """The trim bench's code sweep and the trim_step bench's full-scale write at each corner."""
    dac = {"transfer": {}, "step": {}}
    for corner in CORNERS:
        folder = bench_folder(out, "trim", corner)
        dac["transfer"][corner] = post.trim_curves(post.read_table(folder / "trim.txt", ["code", "iref", "trim"]))
        folder = bench_folder(out, "trim_step", corner)
        table = post.read_table(folder / "trim_step.txt", ["time", "vdd", "we", "trim", "dn"])
        dac["step"][corner] = full_scale_step(table)
    return dac


# tables

def limit_text(spec, siblings=()):
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}"
    elif "max" in spec:
        text = f"at most {spec['max']:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    if spec.get("stretch"):
        text += " (stretch)"
    for sibling in siblings:
        text += f", stretch {limit_text({key: value for key, value in sibling.items() if key != 'stretch'})}"
    return text


def stretch_siblings(specs, name):
    """Stretch rows that judge the same figure as row `name`."""
    figure = specs[name]["figure"]
    return [spec for other, spec in specs.items()
            if other != name and spec.get("stretch") and spec["figure"] == figure]


def cell(pair, digits, every=False):
    corner, value = pair
    return f"{number(value, digits)} ({'every corner' if every else corner})"


def min_typ_max(values, digits):
    """Min, typical and max cells of a row's values over the corners."""
    least, greatest = spread(values)
    every = len({corner for corner, _ in values}) > 1 and least[1] == greatest[1]
    typical = [value for corner, value in values if corner == "tt"]
    typ = number(typical[0], digits) if len(typical) == 1 else NOT_RUN
    return cell(least, digits, every), typ, cell(greatest, digits, every)


def condition_text(condition):
    match = re.match(r"^temp=(-?\d+(?:\.\d+)?)$", condition)
    if match:
        return f", at {match.group(1)} C"
    match = re.match(r"^3sigma of (\d+) samples$", condition)
    if match:
        return f", {match.group(1)} mismatch samples"
    match = re.match(r"^every one of (\d+) samples$", condition)
    if match:
        return f", worst of {match.group(1)} mismatch samples"
    return f", {condition}" if condition else ""


# share of the sign-off run's figure by which a record's may differ
RECORD_TOLERANCE = 1e-3

# The model bench takes its transistor errors from a supply sweep, the dc bench from an
# operating point, and the two solutions of an error near zero differ by about 3e-8 %.
MODEL_FLOOR_PCT = 1e-6


def agrees(recorded, signed_off, floor=0.0):
    return abs(recorded - signed_off) <= max(RECORD_TOLERANCE * abs(signed_off), floor)


def difference(key, label, corner, recorded, signed_off):
    return {"key": key, "label": label, "corner": corner, "recorded": recorded, "signed_off": signed_off}


def values_text(values):
    return " / ".join(number(value, 5) for value in values) if values else "nothing"


def corners_check(macro, corners_record, rows=None):
    """Differences of the corners record from the sign-off run at the sign-off corners.

    rows names the rows that the corners run holds; a row of the sign-off run outside them (the
    DAC's mismatch rows, which run in signoff/alertbias.toml alone) is not compared. None compares
    every row.
    """
    differences = []
    keys = list(macro["values"]) + [key for key in corners_record["values"] if key not in macro["values"]]
    for key in keys:
        if rows is not None and key[0] not in rows:
            continue
        for corner in CORNERS:
            here = [value for where, value in macro["values"].get(key, []) if where == corner]
            there = [value for where, value in corners_record["values"].get(key, []) if where == corner]
            if here and not there:
                raise DatasheetError(f"{corners_record['path']} holds no {key[0]}{condition_text(key[1])} "
                                     f"at {corner}; rerun {CORNERS_RUN}")
            if len(here) != len(there) or not all(map(agrees, there, here)):
                differences.append(difference(key, key[0] + condition_text(key[1]), corner, there, here))
    return {"run": CORNERS_RUN, "differences": differences}


def mismatch_check(mismatch, dc):
    """Differences of the mismatch record's nominal figures from the sign-off run's dc bench at ss_cold."""
    differences = []
    for name, recorded in mismatch["nominal"].items():
        signed_off = dc["ss_cold"][name]
        if not agrees(recorded, signed_off):
            differences.append(difference(name, f"nominal {name}", "ss_cold", [recorded], [signed_off]))
    return {"run": MISMATCH_RUN, "differences": differences}


def model_check(model, dc, path, macro=None):
    """Differences of the model record's transistor errors from the sign-off run's dc bench, and of its
    transistors' DNL and INL of the DAC from the sign-off run's trim rows when the run is given."""
    differences = []
    for corner in CORNERS if macro else ():
        for name, row in (("tran_dnl_trim_lsb", "dnl_trim"), ("tran_inl_trim_lsb", "inl_trim")):
            if corner not in model.get(name, {}):
                raise DatasheetError(f"{path} gives no {name} at {corner}; rerun {MODEL_RUN}")
            signed_off = [value for where, value in macro["values"].get((row, ""), []) if where == corner]
            if len(signed_off) != 1:
                raise DatasheetError(f"{macro['path']} holds {len(signed_off)} values of {row} at {corner}")
            if not agrees(model[name][corner], signed_off[0]):
                differences.append(difference(name, name, corner, [model[name][corner]], signed_off))
    for corner in CORNERS:
        for output in OUTPUTS:
            name = f"tran_err_{output}_pct"
            if corner not in model.get(name, {}):
                raise DatasheetError(f"{path} gives no {name} at {corner}; rerun {MODEL_RUN}")
            recorded, signed_off = model[name][corner], dc[corner][f"dev_{output}_pct"]
            if not agrees(recorded, signed_off, MODEL_FLOOR_PCT):
                differences.append(difference(name, name, corner, [recorded], [signed_off]))
    return {"run": MODEL_RUN, "differences": differences}


def stale(check):
    return bool(check["differences"])


def record_status(check, key=None):
    """'current', or 'stale' with the figure that differs, for a row taken from a record."""
    if not stale(check):
        return "current"
    own = [item for item in check["differences"] if item["key"] == key]
    if own:
        return "stale: " + "; ".join(f"at {item['corner']} the record holds {values_text(item['recorded'])} "
                                     f"and the sign-off run {values_text(item['signed_off'])}" for item in own)
    first = check["differences"][0]
    return (f"stale: its record holds {first['label']} {values_text(first['recorded'])} at {first['corner']} "
            f"and the sign-off run {values_text(first['signed_off'])}")


def run_cell(check, key=None):
    """Run column of a row taken from a record, marked when the record is stale."""
    cell = f"`{check['run']}`"
    return cell if not stale(check) else f"{cell}, {record_status(check, key)}"


def stale_note(check):
    """Sentence under a stale record's table; nothing for a current one."""
    if not stale(check):
        return []
    items = check["differences"]
    shown = ", ".join(f"{item['label']} at {item['corner']}" for item in items[:4])
    more = f" and {len(items) - 4} more" if len(items) > 4 else ""
    return ["", f"Note that the record of `{check['run']}` differs from `{MACRO_RUN}` in {shown}{more}, so it "
            f"was made from another state of the design, and its rows are marked stale. Rerun "
            f"`{check['run']}` to bring them together."]


def check_rows(run, catalogue, path):
    """Every row of a run must have its place in the datasheet."""
    known = ({name for name, _ in catalogue} | set(SHOWN_ELSEWHERE) | {name for name, _ in OPEN_ROWS}
             | OPTIONAL_ROWS)
    for name, _ in run["values"]:
        if name not in known:
            raise DatasheetError(f"{path} holds row {name}, which the datasheet does not place")
    present = {name for name, _ in run["values"]}
    for name, _ in catalogue:
        if name not in present and name not in OPTIONAL_ROWS:
            raise DatasheetError(f"{path} holds no row {name}")


def signoff_lines(run, catalogue, specs, extracted, command):
    lines = []
    for name, label in catalogue:
        keys = [key for key in run["values"] if key[0] == name]
        for key in keys:
            digits = 4 if name in FOUR_DIGITS else 3
            low, typ, high = min_typ_max(run["values"][key], digits)
            if name not in specs:
                raise DatasheetError(f"row {name} has no limit in the configuration")
            limit = limit_text(specs[name], stretch_siblings(specs, name))
            source = source_label(run["netlists"][name], extracted)

            # the wiring figure is computed from the drawn geometry, which the extraction cannot see
            if name == "source_wiring":
                source = "drawn layout"
            if name in FLOW_ROWS:
                source = FLOW_SOURCE

            # the model bench compares the model with the transistors that it runs itself
            if name in MODEL_ROWS:
                source = f"model against {source}"
            lines.append(f"| {label}{condition_text(key[1])} | {low} | {typ} | {high} | "
                         f"{run['units'][name]} | {limit} | {source} | `{command}` |")
    return lines


def loop_lines(loops, source):
    lines = []
    for loop in post.LOOPS:
        values = [(corner, loops[corner][f"f_unity_{loop}_mhz"]) for corner in CORNERS]
        low, typ, high = min_typ_max(values, 3)
        lines.append(f"| Unity-gain frequency of the {LOOP_NAMES[loop]} | {low} | {typ} | {high} | MHz | "
                     f"not specified | {source} | `{MACRO_RUN}` |")
    return lines


def stale_caption(check):
    return "" if not stale(check) else f" The record is {record_status(check)}."


def model_table(model, table, check):
    column = stale(check)
    lines = ["| Figure | tt | ss_cold | ff_hot | Unit |" + (" Record |" if column else ""),
             "|---|---|---|---|---|" + ("---|" if column else "")]
    for figure in sorted(model, key=model_order):
        _, label, unit, group = model_entry(figure)
        if group != table:
            continue
        cells = [number(model[figure][corner], model_digits(figure)) if corner in model[figure] else NOT_RUN
                 for corner in CORNERS]
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} |"
                     + (f" {record_status(check, figure)} |" if column else ""))
    return lines


def model_rows(model, names, check):
    lines = []
    for figure in names:
        label, unit = model_label(figure)
        values = [(corner, model[figure][corner]) for corner in CORNERS if corner in model[figure]]
        low, typ, high = min_typ_max(values, model_digits(figure))
        limit = "at most 0.05" if figure == "agree_up_pp" else "not specified"
        lines.append(f"| {label} | {low} | {typ} | {high} | {unit} | {limit} | model | {run_cell(check, figure)} |")
    return lines


def grid_lines(corners_record, catalogue, specs, macro, check):
    """Least and greatest of every row over the corners of the corners record."""
    column = stale(check)
    lines = []
    for name, label in catalogue:
        keys = [key for key in macro["values"] if key[0] == name]
        for key in keys:
            values = corners_record["values"].get(key)
            if not values:
                raise DatasheetError(f"{corners_record['path']} holds no {name}{condition_text(key[1])}; "
                                     "rerun make corners")
            digits = 4 if name in FOUR_DIGITS else 3
            low, _, high = min_typ_max(values, digits)
            lines.append(f"| {label}{condition_text(key[1])} | {low} | {high} | {corners_record['units'][name]} | "
                         f"{limit_text(specs[name], stretch_siblings(specs, name))} |"
                         + (f" {record_status(check, key)} |" if column else ""))
    return lines


# plots

def plot_style():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.style.use("default")
    plt.rcParams.update({
        "figure.figsize": (6.0, 4.0), "figure.dpi": 100, "savefig.dpi": 100, "font.size": 8,
        "axes.titlesize": 8, "axes.labelsize": 8, "legend.fontsize": 7, "lines.linewidth": 1.0,
        "lines.markersize": 3.5, "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.5,
        "font.family": "DejaVu Sans", "path.simplify": True,
    })
    return plt


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}
OUTPUT_COLOURS = {"up": "tab:blue", "dn": "tab:green", "5u": "tab:purple", "2u5": "tab:brown"}


def save(plt, figure, path, top=1.0):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout(rect=(0, 0, 1, top))
    figure.savefig(path, format="png", metadata={"Software": None})
    plt.close(figure)
    print(f"datasheet: wrote {path.parent.name}/{path.name}", flush=True)


def plot_model_sweep(plt, sweeps, path):
    figure, axes = plt.subplots(2, 2, sharex=True)
    for axis, output in zip(axes.flat, OUTPUTS):
        for corner in CORNERS:
            data = sweeps[corner, output]
            axis.plot(data[:, 0], data[:, 2], color=COLOURS[corner], label=corner)
            axis.plot(data[:, 0], data[:, 1], "o", color=COLOURS[corner], fillstyle="none")
        axis.set_title(PINS[output])
        axis.set_ylabel("error (%)")
    for axis in axes[1]:
        axis.set_xlabel("vdd (V)")

    # label corners by colour, and the two sources by style
    handles, labels = axes[0, 0].get_legend_handles_labels()
    handles += [plt.Line2D([], [], color="black"),
                plt.Line2D([], [], color="black", marker="o", fillstyle="none", linestyle="none")]
    labels += ["model", "transistors"]
    figure.legend(handles, labels, loc="upper center", ncol=5, frameon=False)
    save(plt, figure, path, top=0.93)


def compliance_error(table, output):
    """Signed error of one output over a compliance sweep, in percent of its share."""
    return post.signed_error(table, WAVE_COLUMNS[output])


def compliance_worst(compliance, output):
    """Largest error of an output over every sweep: (error, corner, swept output, voltage)."""
    worst = None
    for corner in CORNERS:
        for swept in OUTPUTS:
            table = compliance[corner][swept]
            error = compliance_error(table, output)
            index = int(np.argmax(np.abs(error)))
            if worst is None or abs(error[index]) > abs(worst[0]):
                worst = (float(error[index]), corner, swept, float(table["v-sweep"][index]))
    return worst


STYLES = {"tt": "-", "ss_cold": "--", "ff_hot": ":"}


def plot_compliance(plt, compliance, path):
    figure, axes = plt.subplots(2, 2, sharex=True, sharey=True)
    for axis, swept in zip(axes.flat, OUTPUTS):
        for corner in CORNERS:
            table = compliance[corner][swept]
            for output in OUTPUTS:
                axis.plot(table["v-sweep"], compliance_error(table, output), STYLES[corner],
                          color=OUTPUT_COLOURS[output])
        axis.set_title(f"{PINS[swept]} swept, the others at 0.45 V")
    for axis in axes[:, 0]:
        axis.set_ylabel("error (%)")
    for axis in axes[1]:
        axis.set_xlabel("distance of the swept output from its rail (V)")

    # label outputs by colour, and corners by style
    handles = [plt.Line2D([], [], color=OUTPUT_COLOURS[output]) for output in OUTPUTS]
    handles += [plt.Line2D([], [], color="black", linestyle=STYLES[corner]) for corner in CORNERS]
    labels = [PINS[output] for output in OUTPUTS] + list(CORNERS)
    figure.legend(handles, labels, loc="upper center", ncol=7, frameon=False)
    save(plt, figure, path, top=0.93)


def slowest_pair(runs):
    """tt and the corner that settles last; tt and the next slowest when tt is slowest."""
    order = sorted(CORNERS, key=lambda corner: runs[corner][2], reverse=True)
    other = [corner for corner in order if corner != "tt"][0]
    return ["tt", other], order[0]


def plot_settling(plt, runs, path, event):
    shown, _ = slowest_pair(runs)
    figure, axes = plt.subplots(1, 2, sharey=True)
    for axis, corner in zip(axes, shown):
        table, start, settle = runs[corner]
        time = (table["time"] - start) * 1e6
        tail = table["time"] >= table["time"][-1] - 0.2e-6
        for output in OUTPUTS:
            signal = table[WAVE_COLUMNS[output]]
            final = float(np.mean(signal[tail]))
            axis.plot(time, 100 * signal / final, color=OUTPUT_COLOURS[output], label=PINS[output])
        if event == "pd falls":
            axis.plot(time, 100 * table["pd"] / table["vdd"][-1], ":", color="grey", label="pd")
        else:
            axis.plot(time, 100 * table["vdd"] / table["vdd"][-1], ":", color="grey", label="vdd")
        axis.axvline(settle * 1e6, color="black", linewidth=0.6)
        axis.set_xlim(-1.0 if event == "pd falls" else -11.0, max(4.0, settle * 1e6 + 1.0))
        axis.set_ylim(-5, 115)
        axis.set_title(f"{corner}: settled {number(settle * 1e6)} us after {event}")
        axis.set_xlabel(f"time after {event} (us)")
    axes[0].set_ylabel("share of final value (%)")
    axes[0].legend(loc="lower right")
    save(plt, figure, path)


def plot_mismatch(plt, samples, path):
    stats = mismatch_figures(samples)
    figure, axis = plt.subplots()
    edges = np.linspace(-1.6, 1.6, 33)
    axis.hist(np.clip(samples, edges[0], edges[-1]), bins=edges, color="tab:blue", edgecolor="white")
    axis.axvline(stats["mean"], color="black", linewidth=0.8, label="mean")
    for end in (stats["low"], stats["high"]):
        axis.axvline(end, color="tab:orange", linestyle="--", linewidth=0.8)
    for end in (-1.5, 1.5):
        axis.axvline(end, color="tab:red", linewidth=0.8)
    axis.plot([], [], "--", color="tab:orange", label="mean -/+ 3 sigma")
    axis.plot([], [], color="tab:red", label="limit")
    axis.set_xlabel("error of iout_up (%)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(samples)} samples at ss_cold")
    axis.legend(loc="upper left")
    save(plt, figure, path)


def plot_dac_linearity(plt, transfer, limit, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    codes = np.arange(post.TRIM_CODES)
    for corner in CORNERS:
        top.plot(codes[1:], transfer[corner]["dnl"], drawstyle="steps-mid", color=COLOURS[corner], label=corner)
        bottom.plot(codes, transfer[corner]["inl"], drawstyle="steps-mid", color=COLOURS[corner], label=corner)
    for axis, name in ((top, "DNL"), (bottom, "INL")):
        for level in (-limit, limit):
            axis.axhline(level, linestyle="--", color="grey", linewidth=0.8)
        axis.set_ylabel(f"{name} (LSB)")
    top.set_title("DNL of each step (at its upper code) and INL of each code")
    bottom.set_xlabel("code")
    top.legend(loc="lower right")
    save(plt, figure, path)


def plot_trim_step(plt, steps, limit, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        step = steps[corner]
        top.plot(step["time"] * 1e6, step["trim"] * 1e6, color=COLOURS[corner], label=corner)
        bottom.plot(step["time"] * 1e6, step["dn"], color=COLOURS[corner], label=corner)
    for level in (-limit, limit):
        bottom.axhline(level, linestyle="--", color="grey", linewidth=0.8)
    top.set_ylim(-2, 25)
    top.set_ylabel("iout_trim (uA)")
    top.set_title("Write from code 0 to 31, switching spikes clipped")
    bottom.set_ylabel("change of iout_dn (%)")
    bottom.set_xlabel("time after trim_we rises (us)")
    top.legend(loc="lower right")
    save(plt, figure, path)


def plot_loop(plt, stab, loop, path):
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True)
    for corner in CORNERS:
        frequency, loops = stab[corner]
        gain = loops[loop]
        gain_axis.semilogx(frequency, 20 * np.log10(np.abs(gain)), color=COLOURS[corner], label=corner)
        phase_axis.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), color=COLOURS[corner])
    gain_axis.axhline(0, color="black", linewidth=0.6)
    phase_axis.axhline(-180, color="black", linewidth=0.6)
    gain_axis.set_ylabel("loop gain (dB)")
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.set_title(f"{LOOP_NAMES[loop].capitalize()}, Tian's method")
    gain_axis.legend(loc="upper right")
    save(plt, figure, path)


# the document

def relative(path, start):
    return Path(os.path.relpath(Path(path).resolve(), Path(start).resolve())).as_posix()


def shown_path(path, root):
    try:
        return Path(path).resolve().relative_to(Path(root).resolve()).as_posix()
    except ValueError:
        return Path(path).as_posix()


def generate(root=ROOT, build=None, results=None, output=None, plots=None, layout_png=None):
    root = Path(root)
    build = Path(build) if build else root / "build" / "signoff"
    results = Path(results) if results else root / "doc" / "results"
    output = Path(output) if output else root / "doc" / "datasheet.md"
    plots = Path(plots) if plots else output.parent / "datasheet"
    layout_png = Path(layout_png) if layout_png else root / "doc" / "up_core_layout.png"

    # read every input before anything is written
    print("datasheet: reading the sign-off tables", flush=True)
    macro_out, core_out = build / "alertbias", build / "up_core"
    macro = read_signoff(macro_out)
    core = read_signoff(core_out)
    check_rows(macro, MACRO_ROWS + TRIM_ROWS, macro["path"])
    check_rows(core, CORE_ROWS, core["path"])
    extracted = figures.extracted_cells(macro_out)
    macro_source = source_label("schematic", extracted)
    area = read_area(core_out)
    print("datasheet: reading the waveforms", flush=True)
    waves = read_waves(macro_out)
    dac = read_dac(macro_out)
    dac["flow"] = read_flow(macro_out)
    dc = read_dc(macro_out)
    print("datasheet: reading the records", flush=True)
    corners_record = read_corners(results / "corners.csv")
    mismatch = read_mismatch(results / "mc-lowv.csv")
    model = read_model(results / "model.csv")
    trim_mismatch = read_trim_mismatch(results / "mc-trim.csv")
    config = record.load_config("signoff/corners.toml", root)
    corner_rows = {spec["name"] for spec in config.get("spec", [])}
    checks = {"corners": corners_check(macro, corners_record, corner_rows),
              "mismatch": mismatch_check(mismatch, dc), "model": model_check(model, dc, results / "model.csv", macro),
              "trim_mismatch": trim_mismatch_check(trim_mismatch, macro)}
    for name, check in checks.items():
        state = f"stale in {len(check['differences'])} figures" if stale(check) else "current"
        print(f"datasheet: the {name} record is {state}", flush=True)
    sweeps = read_model_sweep(results / "model_sweep.csv")
    if not layout_png.is_file():
        raise DatasheetError(f"no layout picture at {layout_png}")
    # the sign-off run holds every row, the DAC's mismatch rows among them
    specs = {spec["name"]: spec for spec in record.load_config("signoff/alertbias.toml", root).get("spec", [])}
    core_specs = {spec["name"]: spec for spec in record.load_config("signoff/up_core.toml", root).get("spec", [])}
    corner_settings = config.get("corner", [])
    if {corner["name"] for corner in corner_settings} != set(corners_record["corners"]):
        raise DatasheetError(f"{corners_record['path']} holds the corners {corners_record['corners']}, "
                             f"not those of signoff/corners.toml")

    # draw the plots
    plt = plot_style()
    pictures = {}
    for name, draw in (
            ("model_sweep", lambda path: plot_model_sweep(plt, sweeps, path)),
            ("compliance", lambda path: plot_compliance(plt, waves["compliance"], path)),
            ("wake", lambda path: plot_settling(plt, waves["wake"], path, "pd falls")),
            ("ramp", lambda path: plot_settling(plt, waves["ramp"], path, "the ramp ends")),
            ("mismatch", lambda path: plot_mismatch(plt, mismatch["samples"]["up"], path)),
            ("loop_up", lambda path: plot_loop(plt, waves["stab"], "up", path)),
            ("loop_feed", lambda path: plot_loop(plt, waves["stab"], "feed", path)),
            ("loop_dn", lambda path: plot_loop(plt, waves["stab"], "dn", path)),
            ("loop_trim", lambda path: plot_loop(plt, waves["stab"], "trim", path)),
            ("dac_linearity", lambda path: plot_dac_linearity(plt, dac["transfer"], specs["dnl_trim"]["max"], path)),
            ("dac_step", lambda path: plot_trim_step(plt, dac["step"], specs["kick_trim_dn"]["max"], path))):
        path = plots / f"{name}.png"
        draw(path)
        pictures[name] = relative(path, output.parent)

    inputs = [shown_path(path, root) for path in (
        macro["path"], core["path"], macro_out / "spec", results / "corners.csv", results / "mc-lowv.csv",
        results / "mc-trim.csv", results / "model.csv", results / "model_sweep.csv")]
    data = {"macro": macro, "core": core, "model": model, "mismatch": mismatch, "specs": specs,
            "trim_mismatch": trim_mismatch,
            "core_specs": core_specs, "extracted": extracted, "macro_source": macro_source, "waves": waves,
            "pictures": pictures, "corners_record": corners_record, "corner_settings": corner_settings,
            "area": area, "inputs": inputs, "layout_png": layout_png, "output": output, "dc": dc, "dac": dac,
            "checks": checks}
    text = document(data)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"datasheet: wrote {shown_path(output, root)}", flush=True)
    return output


def intro_section(data):
    dc, macro_source = data["dc"], data["macro_source"]
    viref = " to ".join(f"{number(level)} V ({corner})"
                        for corner, level in spread([(corner, dc[corner]["viref_v"]) for corner in CORNERS]))
    return [
        "# alertbias datasheet",
        "",
        "This datasheet is generated by `make datasheet` (`python3 -m alertbias.datasheet`) from "
        + ", ".join(f"`{path}`" for path in data["inputs"])
        + ". Edit the generator, not this file.",
        "",
        "alertbias is a bias-distribution macro for the receive front end of an optical-link "
        "transceiver, built from the 1.8 V devices of SKY130. From one 10 uA reference current it "
        "sources a 10 uA copy and sinks copies of 10 uA, 5 uA and 2.5 uA, with no trim, and a fifth output, "
        "`iout_trim`, sinks a current that a 5-bit code in a small register sets. Every copy is a "
        "regulated-drain mirror, in which a five-transistor amplifier senses the mirror device's drain "
        "and drives its output cascode, so the mirror device sees the VGS and VDS of the reference device. "
        "A power-down pin puts the macro to sleep between bursts.",
        "",
        "## Block diagram",
        "",
        "```",
        "  iref --> [ ref_cell ] -- vgn --+-------------------------+---------------------------+",
        "                                 |                         |                           |",
        "                           [ up_feed ]  NMOS feed     [ dn_loop ] -- gc_dn --+    [ trim_loop ] -- gc_trim --+",
        "                                 |      and loop           |                 |         |                    |",
        "  vdd --> [ up_core ] <-- vgp ---+                   [ div_array ] 4:2:1 <---+    [ trim_array ] 14 units <--+",
        "            PMOS mirror and loop                      |      |       |            |      ^ steering pairs",
        "            |                                      iout_dn iout_5u iout_2u5   iout_trim   |",
        "          iout_up                                                        [ trim_drive ] <-- steer[8:0]",
        "",
        "  clk, rst_n, trim_we, trim_code[4:0] --> [ trim_ctrl ] register and decoder, kit cells",
        "  pd --> [ pd_startup ] shunts the loop gates and the bias in sleep, start-up leg on vgp, clock stop",
        "```",
        "",
        "The reference current enters `iref`, the gate line of a self-cascoded NMOS reference. Every NMOS "
        "copy is made of the same unit and hangs on that line. The sourced output passes a regulated NMOS "
        "feed into a self-cascoded PMOS diode and a regulated PMOS mirror of it. The sunk outputs come "
        "from one 4:2:1 array, whose four-unit group carries `iout_dn` inside the down loop while the "
        "divided pair shares the loop's cascode gate. The trim DAC steers units of the same kind, each "
        "through its own cascode on the trim loop's gate, to `iout_trim` or to the supply.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Value |",
        "|---|---|---|",
        "| vdd | supply | 1.62 V to 1.98 V |",
        "| vss | supply | 0 V |",
        f"| iref | input | 10 uA sourced into the pin, which sits at {viref} "
        f"(`viref_v` of the `dc` bench of `{MACRO_RUN}`, {macro_source}) |",
        "| pd | input | 1.8 V CMOS, high puts the macro to sleep |",
        "| iout_up | output | 10 uA sourced, held 0.45 V or more below vdd |",
        "| iout_dn | output | 10 uA sunk, held 0.45 V or more above vss |",
        "| iout_5u | output | 5 uA sunk, held 0.45 V or more above vss while `iout_dn` is loaded |",
        "| iout_2u5 | output | 2.5 uA sunk, held 0.45 V or more above vss while `iout_dn` is loaded |",
        "| clk | input | 1.8 V CMOS, up to 50 MHz, stopped at the pin in sleep |",
        "| rst_n | input | low resets the code to 12 asynchronously, released through two flops |",
        "| trim_we | input | high loads `trim_code` on a rising edge of `clk` |",
        "| trim_code0 to trim_code4 | input | the code, binary, `trim_code0` the least significant bit |",
        "| iout_trim | output | (4 + code) x Iref / 16 sunk, held 0.45 V or more above vss |",
    ]


def conditions_section(data):
    return [
        "",
        "## Operating conditions",
        "",
        "| Condition | Value |",
        "|---|---|",
        "| Supply | 1.62 V to 1.98 V |",
        "| Temperature | -40 C to 85 C |",
        "| Reference | 10 uA from a bandgap, with 20 Mohm and 1 pF of source impedance to vdd |",
        "| Sourced load | NMOS diode of the next stage (`nfet_01v8` W=10 L=1) with 2 pF, 0.45 V below vdd |",
        "| Sunk loads | PMOS diodes of the next stage (`pfet_01v8_lvt` L=1, W=10, 5 and 2.5) with 2 pF each, "
        "0.45 V above vss |",
        "| Trimmed load | PMOS diode of the next stage (`pfet_01v8_lvt` W=10 L=1) with 2 pF, its supply set by a "
        "replica at the output's own current, so `iout_trim` sits 0.45 V above vss at every code |",
        "",
        "Every figure below is taken with these loads and with the reference's source impedance, and every "
        "error is taken against the current that enters `iref`. The sign-off corners are tt (1.8 V, 27 C), "
        "ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 85 C, resistors and "
        "capacitors low).",
    ]


def characteristics_section(data):
    macro, core, model, mismatch = data["macro"], data["core"], data["model"], data["mismatch"]
    specs, core_specs, checks, extracted = data["specs"], data["core_specs"], data["checks"], data["extracted"]
    up = mismatch_figures(mismatch["samples"]["up"])
    samples = len(mismatch["samples"]["up"])
    lines = [
        "",
        "## Electrical characteristics",
        "",
        "Min and max are taken over the sign-off corners that the row is run at, with the corner in "
        "parentheses, and typical is tt. A row that its run does not make at tt reads "
        f"\"{NOT_RUN}\" there. \"schematic, up_core extracted\" means that every block is simulated from "
        "its schematic but up_core, which is simulated from its extracted layout. signoff's own tables "
        "label such figures \"schematic\".",
        "",
        f"The rows taken from the records of `{CORNERS_RUN}`, `{MISMATCH_RUN}`, `{TRIM_MISMATCH_RUN}` and "
        f"`{MODEL_RUN}` are checked against `{MACRO_RUN}`. The corners record is compared row by row at the three "
        "sign-off corners, the mismatch record by its nominal errors at ss_cold with mismatch off, the DAC's "
        "mismatch record by its two 3-sigma figures, which the sign-off run takes from the same seeds, and the "
        "model record by its transistor errors (`tran_err_*_pct`) against the signed errors of the `dc` bench and "
        "by its transistors' linearity of the DAC against the `trim` bench, at each sign-off "
        f"corner. A figure agrees when it lies within {number(100 * RECORD_TOLERANCE)}% of the sign-off run's "
        f"own figure, and a transistor error of the model record also when it lies within "
        f"{MODEL_FLOOR_PCT:g} percentage points, because the model bench solves a supply sweep where the "
        "`dc` bench solves an operating point. A record with a figure that does not agree was made from another state of the design, "
        "and each row taken from it is marked stale with a figure that differs.",
        "",
        "| Figure | Min | Typ | Max | Unit | Limit | Source | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += signoff_lines(macro, MACRO_ROWS[:9], specs, extracted, MACRO_RUN)
    lines.append(f"| Error of iout_up, mean -/+ 3 sigma, {samples} mismatch samples | {number(up['low'])} "
                 f"(ss_cold) | {NOT_RUN} | {number(up['high'])} (ss_cold) | % | "
                 f"{limit_text(specs['mismatch_up'])} | {mismatch['source']} | {run_cell(checks['mismatch'], 'dev_up_pct')} |")
    lines += signoff_lines(macro, MACRO_ROWS[9:12], specs, extracted, MACRO_RUN)
    lines += loop_lines(data["waves"]["loops"], data["macro_source"])
    lines += signoff_lines(macro, MACRO_ROWS[12:], specs, extracted, MACRO_RUN)
    lines += signoff_lines(core, CORE_ROWS, core_specs, extracted, CORE_RUN)
    lines += model_rows(model, ["model_yield_pct", "agree_up_pp"], checks["model"])
    lines += [
        "",
        "The mismatch limit applies to the larger magnitude of mean -/+ 3 sigma. The rows on source "
        "wiring come from the drawn geometry of up_core and the kit's sheet and via resistances, "
        "because a capacitance extraction has no wire resistance.",
    ]
    return lines


def grid_section(data):
    macro, specs, checks = data["macro"], data["specs"], data["checks"]
    corners_record = data["corners_record"]
    grid_count = len(corners_record["corners"])
    lines = [
        "",
        "### Over the corner grid",
        "",
        f"`{CORNERS_RUN}` runs `signoff run signoff/corners.toml`. "
        + record.grid_text(data["corner_settings"])
        + f" The table gives the least and greatest value over those {grid_count} corners "
        f"(source: {corners_record['source']}). The supply rows are run at the temperature that the row "
        "names, so their corner gives the process, supply range and passives only.",
        "",
        "| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in data["corner_settings"]:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | "
                     f"{corner.get('res', 'typical')} |")
    record_column = stale(checks["corners"])
    lines += ["", "| Figure | Min | Max | Unit | Limit |" + (" Record |" if record_column else ""),
              "|---|---|---|---|---|" + ("---|" if record_column else "")]
    # the model bench runs at the sign-off corners alone, so its rows have no spread over the grid
    lines += grid_lines(corners_record, [row for row in MACRO_ROWS if row[0] not in MODEL_ROWS]
                            + OPEN_ROWS, specs, macro, checks["corners"])
    lines += stale_note(checks["corners"])
    return lines


def transfer_lines(transfer):
    lines = ["| Code | Share of iref | " + " | ".join(f"{corner}: uA (INL, LSB)" for corner in CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for code in range(post.TRIM_CODES):
        cells = [f"{transfer[corner]['current'][code] * 1e6:.4f} ({transfer[corner]['inl'][code]:+.3f})"
                 for corner in CORNERS]
        lines.append(f"| {code} | {post.TRIM_OFFSET + code}/{post.TRIM_STEPS} | " + " | ".join(cells) + " |")
    return lines


DAC_MODEL_ROWS = [
    ("model_dnl_trim_lsb", "Systematic DNL, model"),
    ("tran_dnl_trim_lsb", "Systematic DNL, transistors"),
    ("model_inl_trim_lsb", "Systematic INL, model"),
    ("tran_inl_trim_lsb", "Systematic INL, transistors"),
    ("model_3sigma_dnl_trim_lsb", "DNL, mean + 3 sigma over the model's mismatch draws"),
    ("model_3sigma_inl_trim_lsb", "INL, mean + 3 sigma over the model's mismatch draws"),
    ("model_yield_trim_pct", "Yield, monotonic with DNL within 0.5 LSB and INL within 1 LSB, model"),
]


def dac_model_lines(data):
    """The model's DAC beside the transistors': systematic linearity by corner, spread at ss_cold."""
    model, trim_mismatch, checks = data["model"], data["trim_mismatch"], data["checks"]
    lines = [
        f"The model (`{MODEL_RUN}`) builds each code's current from the sensed unit's error (the trim loop's VDS "
        "error times the unit's gds/ID), and the half, quarter and segment currents over their shares of a "
        "unit, each taken from a block run at the same corner. Its spread comes from each source's mismatch "
        "sigma in a block mismatch run of the trim units at ss_cold, drawn many times with a fixed seed. The "
        "transistor figures of the systematic rows are the `trim` bench of the model's own run, and those of "
        f"the spread are the {len(trim_mismatch['samples'])} fixed-seed samples of `{TRIM_MISMATCH_RUN}` "
        f"({trim_mismatch['source']}), "
        f"which are checked against the same rows of `{MACRO_RUN}`.",
        "",
        "| Figure | tt | ss_cold | ff_hot | Unit | Source | Run |",
        "|---|---|---|---|---|---|---|",
    ]
    for figure, label in DAC_MODEL_ROWS:
        if figure not in model:
            raise DatasheetError(f"the model record gives no {figure}; rerun {MODEL_RUN}")
        _, _, unit, _ = model_entry(figure)
        cells = [number(model[figure][corner], model_digits(figure)) if corner in model[figure] else NOT_RUN
                 for corner in CORNERS]
        source = data["macro_source"] if figure.startswith("tran_") else "model"
        lines.append(f"| {label} | " + " | ".join(cells) + f" | {unit} | {source} | {run_cell(checks['model'], figure)} |")
    for name, label in (("dnl_lsb", "DNL"), ("inl_lsb", "INL")):
        recorded = trim_mismatch["three_sigma"][name]
        count = len(trim_mismatch["samples"])
        lines.append(f"| {label}, mean + 3 sigma over {count} transistor samples | {NOT_RUN} | {number(recorded)} | "
                     f"{NOT_RUN} | LSB | {trim_mismatch['source']} | "
                     f"{run_cell(checks['trim_mismatch'], TRIM_MISMATCH[name])} |")
    lines += stale_note(checks["trim_mismatch"])
    return lines


def logic_lines(flow):
    """Size and write timing of the routed logic at the kit's slow and fast Liberty."""
    def pair(name):
        return " | ".join(number(flow[name.format(corner=corner)]) for corner in ("slow", "fast"))

    return [
        f"The register, decoder and clock gate of `rtl/trim_ctrl.sv` are placed and routed by the kit's OpenROAD "
        f"flow (`make flow`, and the `flow` bench of `{MACRO_RUN}`) in {int(flow['cells'])} cells of "
        f"`sky130_fd_sc_hd`, clock buffers and hold buffers included, with {number(flow['area_um2'], 4)} um2 of "
        f"cell area on a die of {number(flow['die_width_um'], 4)} um by {number(flow['die_height_um'], 4)} um "
        f"({int(flow['instances'])} instances with {int(flow['tap_cells'])} tap and {int(flow['fill_cells'])} "
        f"fill cells). Detailed routing leaves {int(flow['drc_violations'])} violations, the antenna check "
        f"{int(flow['antenna_violations'])} and {int(flow['unrouted_nets'])} nets unrouted.",
        "",
        "Inside the macro the logic is clocked by `clk_gated`, the pin clock inverted by the clock stop, so every "
        "register takes its data on the rising edge of `clk`. The timing below is taken by OpenSTA on the routed "
        "logic with its extracted parasitics, one Liberty loaded at a time (`ss_n40C_1v60` as slow, "
        "`ff_n40C_1v95` as fast), with a 5% derate. Setup and hold are given at the logic's ports against that "
        "edge of `clk_gated`, so the delay of the clock stop from `clk` adds to each hold and comes off each "
        "setup. A negative hold means that the input may change that long before the edge.",
        "",
        "| Figure | Slow | Fast | Unit |",
        "|---|---|---|---|",
        f"| Setup of trim_code before the clock edge | {pair('trim_code_setup_{corner}_ns')} | ns |",
        f"| Hold of trim_code after the clock edge | {pair('trim_code_hold_{corner}_ns')} | ns |",
        f"| Setup of trim_we before the clock edge | {pair('trim_we_setup_{corner}_ns')} | ns |",
        f"| Hold of trim_we after the clock edge | {pair('trim_we_hold_{corner}_ns')} | ns |",
        f"| Highest clock frequency | {pair('fmax_{corner}_mhz')} | MHz |",
        f"| Worst setup slack at 50 MHz | {pair('setup_slack_{corner}_ns')} | ns |",
        f"| Worst hold slack at 50 MHz | {pair('hold_slack_{corner}_ns')} | ns |",
        "",
        "The highest clock frequency is the shortest period at which every setup, hold, recovery, clock-gating "
        "and pulse-width check still passes, with the input budgets scaled with the period. A setup slack of "
        "exactly 0 is a path into the clock gate's latch, which borrows time while it is open.",
        "",
        "`trim_we` must be low from one clock period before `pd` rises until one period after it falls. `pd` is "
        "asynchronous to `clk`, and the clock stop can cut a clock pulse short, which a register whose input "
        "equals its output survives but a write can lose. A code written before sleep is held through it.",
    ]


def spike_text(steps):
    """The largest magnitude of iout_trim during the write, with its sign and corner."""
    worst = max(CORNERS, key=lambda corner: float(np.max(np.abs(steps[corner]["trim"]))))
    trim = steps[worst]["trim"]
    peak = trim[int(np.argmax(np.abs(trim)))]
    return f"{number(peak * 1e6)} uA at {worst}"


def dac_section(data):
    macro, specs, dac, pictures = data["macro"], data["specs"], data["dac"], data["pictures"]
    macro_source = data["macro_source"]
    iref = ", ".join(f"{number(dac['transfer'][corner]['iref'][0] * 1e6, 5)} uA at {corner}" for corner in CORNERS)
    lines = [
        "",
        "## Trim DAC",
        "",
        "`iout_trim` sinks (4 + code) x Iref / 16, from 2.5 uA at code 0 to 21.875 uA at code 31 in steps of "
        "0.625 uA (one LSB), and 10 uA at the reset code 12. The code is written through `trim_code` and "
        "`trim_we` on a rising edge of `clk` and is held through sleep. The rows below come from the same "
        "sign-off run as the table above.",
        "",
        "### Transfer",
        "",
        f"The `trim` bench of `{MACRO_RUN}` ({macro_source}) sweeps the code with the nine switch bits "
        "driven from bench sources through the kit's buffers, and `iout_trim` held at 0.45 V. The reference "
        f"current that enters `iref` is {iref}, and each INL is taken against (4 + code) x iref / 16 in LSB "
        "of iref / 16.",
        "",
    ]
    lines += transfer_lines(dac["transfer"])
    lines += [
        "",
        "The half and the quarter are stacks of two and four units, which carry less than their share of a "
        "unit in the kit's models, so the codes that use them read low.",
        "",
        f"![DNL and INL against code]({pictures['dac_linearity']})",
        "",
        "### Code writes",
        "",
        f"A write from code 0 to 31 at the three sign-off corners (`trim_step` bench of `{MACRO_RUN}`, "
        f"{macro_source}), with the logic in d_cosim and `clk` at 50 MHz in a burst around the write. The "
        "lower plot shows how far `iout_dn` moves while the trim loop settles. The upper plot is clipped: "
        f"while the steering pairs switch, `iout_trim` spikes to {spike_text(dac['step'])}. The settling rows "
        "below are taken in this bench, with `iout_trim` held 0.45 V above vss at both codes. Into a diode on a "
        "fixed supply the pin moves with the code, and `iout_trim` settles more slowly than these figures.",
        "",
        f"![Write from code 0 to 31]({pictures['dac_step']})",
        "",
        "### Mismatch and the model",
        "",
    ]
    lines += dac_model_lines(data)
    lines += [
        "",
        "### Logic and write timing",
        "",
    ]
    lines += logic_lines(dac["flow"])
    lines += [
        "",
        "### Rows",
        "",
        "| Figure | Min | Typ | Max | Unit | Limit | Source | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    lines += signoff_lines(macro, TRIM_ROWS, specs, data["extracted"], MACRO_RUN)
    return lines


def power_section(data):
    macro, waves, macro_source = data["macro"], data["waves"], data["macro_source"]
    value = lambda name, corner: dict(macro["values"][name, ""])[corner]
    wake = {corner: number(waves["wake"][corner][2] * 1e6) for corner in CORNERS}
    ramp = {corner: number(waves["ramp"][corner][2] * 1e6) for corner in CORNERS}
    return [
        "",
        "## Power-down and wake-up",
        "",
        "While `pd` is high the loop gates and the bias line are shunted to their rails, the amplifier "
        "tails are switched off and every output carries less than 1% of its share. A keep-alive leg "
        "holds `vgp` near its operating point, so the sourced path does not start from the rail. "
        f"The macro then draws {number(value('sleep_current', 'ff_hot'))} uA at ff_hot, reference "
        "excluded.",
        "",
        f"When `pd` falls, the last output is within 0.5% of its final value after {wake['tt']} us at tt, "
        f"{wake['ss_cold']} us at ss_cold and {wake['ff_hot']} us at ff_hot (`{MACRO_RUN}`, "
        f"{macro_source}). After a 10 us supply ramp with `pd` low, with the reference rising from "
        f"1.2 V to 1.5 V of supply, the last output settles {ramp['tt']} us, {ramp['ss_cold']} us and "
        f"{ramp['ff_hot']} us after the ramp ends.",
    ]


def compliance_section(data):
    macro, waves, macro_source = data["macro"], data["waves"], data["macro_source"]
    corners_record, checks = data["corners_record"], data["checks"]
    grid_count = len(corners_record["corners"])
    lines = [
        "",
        "## Compliance and the load of iout_dn",
        "",
        "Each output is specified 0.45 V or more from its own rail. The up and down loops hold their "
        "outputs' accuracy up to 1 V from the rail. The divided pair has no loop of its own: its "
        "cascodes share the gate that the down loop drives, so its drains follow the regulated drain of "
        "`iout_dn`, and its error moves with its own output voltage and with that of `iout_dn`. "
        f"Over the compliance sweeps at the sign-off corners (`compliance` bench of `{MACRO_RUN}`, "
        f"{macro_source}), the largest error of `iout_5u` is {worst_clause(waves['compliance'], '5u')}, "
        f"and that of `iout_2u5` is {worst_clause(waves['compliance'], '2u5')}.",
        "",
        "You must load `iout_dn` and hold it 0.45 V or more above vss whenever you use `iout_5u` or "
        "`iout_2u5`. With `iout_dn` open its regulated drain collapses, the down loop drives the shared "
        "cascode gate to the top of its range, and the divided pair runs high. This case is outside the "
        "rated use and gates nothing:",
        "",
        f"| Figure | tt | ss_cold | ff_hot | {grid_count} corners | Unit | Source | Run |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for name, label in OPEN_ROWS:
        values = dict(macro["values"][name, ""])
        low, _, high = min_typ_max(corners_record["values"][name, ""], 3)
        lines.append(f"| {label} | " + " | ".join(number(values[corner]) for corner in CORNERS)
                     + f" | {low} to {high} | % | {macro_source} | "
                     f"`{MACRO_RUN}`, {run_cell(checks['corners'], (name, ''))} |")
    return lines


def layout_section(data):
    return [
        "",
        "## Layout",
        "",
        f"up_core, the PMOS reference and mirror with their cascode, amplifier and compensation "
        f"capacitor, is drawn by `layout/up_core.py` (`make layout`) and covers {number(data['area'], 5)} "
        f"um2 (`{CORE_RUN}`). The reference units (A) and mirror units (B) are placed common-centroid in "
        "two rows, `D A B B A D` over `D B A A B D`, with dummies (D) at the ends and the vdd bus between "
        "the rows. Every unit's source reaches the bus through the same strap, and each column holds one "
        "reference and one mirror unit on the same point of the bus, so both groups see the same source "
        "resistance. The other blocks are not drawn yet and are simulated from their schematics with "
        "junction areas and estimated wire loads.",
        "",
        f"![up_core layout]({relative(data['layout_png'], data['output'].parent)})",
    ]


def model_section(data):
    model, checks = data["model"], data["checks"]
    lines = [
        "",
        "## Model",
        "",
        f"The model (`{MODEL_RUN}`) computes each mirror's error from its VDS error, gds/ID and leakage, "
        "with parameters taken from block runs at the same corner. Its figures by corner:",
        "",
    ]
    lines += model_table(model, "prediction", checks["model"])
    lines += [
        "",
        "The parameters that it takes from the block runs, and the parts of each error:",
        "",
    ]
    lines += model_table(model, "parameter", checks["model"])
    lines += stale_note(checks["model"])
    return lines


def plots_section(data):
    waves, pictures, mismatch = data["waves"], data["pictures"], data["mismatch"]
    macro_source, checks = data["macro_source"], data["checks"]
    up = mismatch_figures(mismatch["samples"]["up"])
    samples = len(mismatch["samples"]["up"])
    wake_shown, wake_slowest = slowest_pair(waves["wake"])
    ramp_shown, ramp_slowest = slowest_pair(waves["ramp"])
    lines = [
        "",
        "## Plots",
        "",
        "Each output's error against supply at the three sign-off corners, from `make model`. Markers are "
        "the transistor runs that it compares with, and lines the model." + stale_caption(checks["model"]),
        "",
        f"![Error against supply]({pictures['model_sweep']})",
        "",
        "The error of every output while one output is swept from 0.45 V to 1 V from its rail and the "
        f"others are held at 0.45 V (`compliance` bench of `{MACRO_RUN}`, {macro_source}).",
        "",
        f"![Error against output voltage]({pictures['compliance']})",
        "",
        f"Wake-up after `pd` falls at {wake_shown[0]} and {wake_shown[1]}; {wake_slowest} settles last "
        f"(`wake` bench of `{MACRO_RUN}`, {macro_source}). The vertical line marks the settling time.",
        "",
        f"![Wake-up]({pictures['wake']})",
        "",
        f"Start-up after the 10 us supply ramp at {ramp_shown[0]} and {ramp_shown[1]}; {ramp_slowest} "
        f"settles last (`ramp` bench of `{MACRO_RUN}`, {macro_source}).",
        "",
        f"![Supply ramp]({pictures['ramp']})",
        "",
        f"Error of `iout_up` over {samples} mismatch samples at ss_cold (`{MISMATCH_RUN}`, "
        f"{mismatch['source']}). The mean is {number(up['mean'])}% and sigma {number(up['sigma'])}%."
        + stale_caption(checks["mismatch"]),
        "",
        f"![Mismatch of iout_up]({pictures['mismatch']})",
        "",
        f"Loop gain and phase of each loop by Tian's method at the three sign-off corners (`stab` bench of "
        f"`{MACRO_RUN}`, {macro_source}).",
        "",
    ]
    for loop in post.LOOPS:
        lines += [f"![{LOOP_NAMES[loop].capitalize()}]({pictures['loop_' + loop]})", ""]
    return lines


SECTIONS = (intro_section, conditions_section, characteristics_section, grid_section, dac_section,
            power_section, compliance_section, layout_section, model_section, plots_section)


def document(data):
    lines = []
    for section in SECTIONS:
        lines += section(data)
    return "\n".join(lines)

def worst_clause(compliance, output):
    error, corner, swept, voltage = compliance_worst(compliance, output)
    where = "the output itself" if swept == output else f"`{PINS[swept]}`"
    return f"{number(error)}% at {corner} with {where} {number(voltage)} V from its rail"


def model_digits(figure):
    return 5 if figure in ("model_yield_pct", "model_yield_trim_pct") else 3


def model_order(figure):
    return model_entry(figure)[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--build", help="signoff's run folders (default build/signoff)")
    parser.add_argument("--results", help="the records (default doc/results)")
    parser.add_argument("--output", help="the datasheet (default doc/datasheet.md)")
    parser.add_argument("--plots", help="folder of the plots (default doc/datasheet)")
    parser.add_argument("--layout-png", help="picture of the layout (default doc/up_core_layout.png)")
    args = parser.parse_args(argv)
    try:
        generate(args.root, args.build, args.results, args.output, args.plots, args.layout_png)
    except (MeasurementError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
