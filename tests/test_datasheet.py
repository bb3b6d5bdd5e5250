import shutil
from pathlib import Path

import numpy as np
import pytest

from alertbias import datasheet, figures
from alertbias.measure import MeasurementError

ROOT = Path(__file__).parent.parent
CASE = Path(__file__).parent / "cases" / "datasheet"
CORNERS = ("tt", "ss_cold", "ff_hot")
MACRO = "`signoff run signoff/alertbias.toml`"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def step(time, start, tau):
    return np.where(time < start, 0.0, 1 - np.exp(-(time - start) / max(tau, 1e-12)))


def settling_columns(corner_index, ramp):
    """Outputs that rise with first-order steps after pd falls or the supply ramp ends."""
    time = np.linspace(0, 15e-6, 301)
    start = 10e-6 if ramp else 5e-6
    tau = 0.3e-6 + 0.05e-6 * corner_index
    vdd = np.minimum(1.8, 1.8 * time / 10e-6) if ramp else np.full_like(time, 1.8)
    pd = np.zeros_like(time) if ramp else np.where(time < start, 1.8, 0.0)
    columns = {"time": time, "vdd": vdd, "pd": pd}
    for name, share in (("up", 1.0), ("dn", 1.0), ("five", 0.5), ("two", 0.25), ("trim", 1.0)):
        columns[name] = share * 10e-6 * step(time, start, tau)
    return columns


def stab_columns(gain_db, pole_hz):
    """Both runs of Tian's method around a two-pole loop."""
    hz = np.logspace(0, 9, 46)
    loop = 10 ** (gain_db / 20) / ((1 + 1j * hz / pole_hz) * (1 + 1j * hz / 5e6))
    forward = 0.5 / (1 + loop)
    columns = {"hz": hz}
    for name in ("up", "feed", "dn", "trim"):
        parts = {"ga": forward - 1, "gc": forward, "ia": 1 - forward, "ic": forward}
        for part, value in parts.items():
            columns[f"{part}_{name}_re"] = value.real
            columns[f"{part}_{name}_im"] = value.imag
    return columns


def compliance_columns(swept):
    """Every output of one sweep, with the trim DAC at code 31."""
    voltage = np.linspace(0.45, 1.0, 12)
    iref = np.full_like(voltage, 10e-6)
    columns = {"v-sweep": voltage, "iref": iref}
    for name, share in (("up", 1.0), ("dn", 1.0), ("five", 0.5), ("two", 0.25), ("trim", 35 / 16)):
        rise = 1e-3 * (voltage - 0.45) if name == swept else 0.0
        columns[name] = share * iref * (1 + 1e-5 + rise)
    return columns


def trim_columns(corner_index):
    """A code sweep whose codes 1 to 3 read low by the stacks' deficit, growing with the corner."""
    code = np.arange(32.0)
    iref = np.full(32, 10e-6 * (1 + 1e-3 * corner_index))
    deficit = 0.1 * (1 + corner_index) * np.array([0, 0.5, 0.5, 1.0])[code.astype(int) % 4]
    return {"v-sweep": code, "code": code, "iref": iref, "trim": (4 + code - deficit) * iref / 16}


# writes of 0, 31, 0, 15 and 16 from the reset code, each a 40 ns pulse on we, 3 us apart
STEP_CODES = (12, 0, 31, 0, 15, 16)


def trim_step_columns(corner_index, spike=-50e-6):
    """Code writes whose iout_trim jumps at each write, with one spike, and iout_dn dipping after the 0 to 31 write."""
    time = np.linspace(0, 16e-6, 1601)
    starts = [1e-6 + 3e-6 * index for index in range(5)]
    we = np.zeros_like(time)
    trim = np.full_like(time, STEP_CODES[0] + 4.0)
    for index, start in enumerate(starts):
        we[(time >= start) & (time < start + 40e-9)] = 1.8
        trim[time >= start + 50e-9] = STEP_CODES[index + 1] + 4.0
    trim *= 10e-6 / 16
    trim[np.argmin(np.abs(time - (starts[1] + 50e-9)))] = spike
    dip = 0.001 * (1 + corner_index) * np.exp(-np.clip(time - starts[1], 0, None) / 0.2e-6) * (time >= starts[1])
    columns = {"time": time, "vdd": np.full_like(time, 1.8), "we": we, "trim": trim,
               "iref": np.full_like(time, 10e-6)}
    for name, share in (("up", 1.0), ("dn", 1.0), ("five", 0.5), ("two", 0.25)):
        columns[name] = share * 10e-6 * (1 - (dip if name == "dn" else np.zeros_like(time)))
    columns["vgn"] = np.full_like(time, 0.8)
    return columns


def case(tmp_path):
    """The made-up inputs with waveforms of known shape in every run folder."""
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    spec = folder / "runs" / "alertbias" / "spec"
    for index, corner in enumerate(CORNERS):
        for bench in ("wake", "ramp"):
            (spec / bench / corner).mkdir(parents=True, exist_ok=True)
            write_table(spec / bench / corner / f"{bench}.txt", settling_columns(index, bench == "ramp"))
        write_table(spec / "stab" / corner / "stab.txt", stab_columns(40 + index, 5e3))
        (spec / "compliance" / corner).mkdir(parents=True, exist_ok=True)
        for output, column in (("up", "up"), ("dn", "dn"), ("5u", "five"), ("2u5", "two"), ("trim", "trim")):
            write_table(spec / "compliance" / corner / f"compliance_v{output}", compliance_columns(column))
        for bench in ("trim", "trim_step"):
            (spec / bench / corner).mkdir(parents=True, exist_ok=True)
        write_table(spec / "trim" / corner / "trim.txt", trim_columns(index))
        write_table(spec / "trim_step" / corner / "trim_step.txt", trim_step_columns(index))
    return folder


def generate(folder, tmp_path):
    output = tmp_path / "doc" / "datasheet.md"
    datasheet.generate(ROOT, folder / "runs", folder / "results", output, None,
                       ROOT / "doc" / "up_core_layout.png")
    return output


# picking the worst

@pytest.mark.parametrize("values", [
    [("tt", 0.5), ("ss_cold", 0.2), ("ff_hot", 0.9)],
    [("ff_hot", 0.9), ("ss_cold", 0.2), ("tt", 0.5)],
])
def test_min_typ_max_in_both_orders(values):
    assert datasheet.spread(values) == (("ss_cold", 0.2), ("ff_hot", 0.9))
    assert datasheet.min_typ_max(values, 3) == ("0.2 (ss_cold)", "0.5", "0.9 (ff_hot)")


def test_signed_values_keep_their_sign():
    values = [("ss_cold", 0.97), ("ss_cold", -0.99)]
    assert datasheet.min_typ_max(values, 3) == ("-0.99 (ss_cold)", datasheet.NOT_RUN, "0.97 (ss_cold)")


def test_equal_values_name_no_corner():
    values = [("tt", 4.0), ("ss_cold", 4.0), ("ff_hot", 4.0)]
    assert datasheet.min_typ_max(values, 3) == ("4 (every corner)", "4", "4 (every corner)")


def test_number_keeps_significant_figures():
    assert datasheet.number(7.78466e-05) == "0.0000778"
    assert datasheet.number(64.91) == "64.9"
    assert datasheet.number(0.449491, 4) == "0.4495"
    assert datasheet.number(0.0) == "0"
    assert datasheet.number(13689.18, 5) == "13689"


# source labels

def test_source_labels(tmp_path):
    values = (CASE / "runs" / "alertbias" / "spec" / "values.csv").read_text()
    labels = {}
    for name, cells in (("extracted", "* up_core, extracted by Magic\n* dn_loop\n"),
                        ("schematic", "* up_core\n* dn_loop\n")):
        out = tmp_path / name
        (out / "spec" / "dc" / "tt").mkdir(parents=True)
        (out / "spec" / "values.csv").write_text(values)
        (out / "spec" / "dc" / "tt" / "cells.spice").write_text("* The cells of bench dc\n" + cells)
        run = datasheet.read_signoff(out)
        specs = {"error_up": {"name": "error_up", "figure": "dc.err_up_pct", "max": 0.1}}
        line, = datasheet.signoff_lines(run, [("error_up", "Error")], specs, figures.extracted_cells(out), "run")
        labels[name] = line.split(" | ")[6]
    assert labels == {"extracted": "schematic, up_core extracted", "schematic": "schematic"}
    assert datasheet.source_label("layout", ["up_core"]) == "extracted layout"
    with pytest.raises(MeasurementError, match="unknown netlist"):
        datasheet.source_label("spectre", [])


def test_record_source():
    assert datasheet.record_source("schematic, with up_core from its extracted layout.", "x") == \
        "schematic, up_core extracted"
    assert datasheet.record_source("schematic", "x") == "schematic"
    with pytest.raises(MeasurementError, match="not understood"):
        datasheet.record_source("model", "x")


# readers of the records

def test_corners_reader():
    record = datasheet.read_corners(CASE / "results" / "corners.csv")
    assert record["source"] == "schematic, up_core extracted"
    assert len(record["corners"]) == 17
    assert dict(record["values"]["supply_dn", "temp=85"])["ff_hot"] == pytest.approx(0.0064)
    assert record["values"]["mismatch_up", "3sigma of 50 samples"] == [("ss_cold", -0.99), ("ss_cold", 0.97)]


def test_mismatch_reader_known_answer(tmp_path):
    path = tmp_path / "mc-lowv.csv"
    path.write_text("# Source: schematic\n# Nominal: dev_up_pct=0.5, dev_dn_pct=0, dev_5u_pct=0, dev_2u5_pct=0\n"
                    "sample,dev_up_pct,dev_dn_pct,dev_5u_pct,dev_2u5_pct\n"
                    "1,1.0,0,0,0\n2,2.0,0,0,0\n3,4.5,0,0,0\n")
    record = datasheet.read_mismatch(path)
    stats = datasheet.mismatch_figures(record["samples"]["up"])
    # mean 2.5, sample sigma sqrt(((1.5)^2 + 0.5^2 + 2^2) / 2) = sqrt(3.25)
    assert stats["mean"] == pytest.approx(2.5)
    assert stats["sigma"] == pytest.approx(np.sqrt(3.25))
    assert stats["low"] == pytest.approx(2.5 - 3 * np.sqrt(3.25))
    assert stats["high"] == pytest.approx(2.5 + 3 * np.sqrt(3.25))
    assert record["nominal"] == {"dev_up_pct": 0.5, "dev_dn_pct": 0.0, "dev_5u_pct": 0.0, "dev_2u5_pct": 0.0}


def test_mismatch_reader_of_the_case():
    record = datasheet.read_mismatch(CASE / "results" / "mc-lowv.csv")
    assert len(record["samples"]["up"]) == 40
    assert record["samples"]["2u5"][0] != record["samples"]["up"][0]


def test_model_readers():
    model = datasheet.read_model(CASE / "results" / "model.csv")
    assert model["model_err_dn_pct"] == {"tt": 0.003, "ss_cold": 0.004, "ff_hot": 0.005}
    assert model["agree_up_pp"] == {"tt": 0.0021}
    sweeps = datasheet.read_model_sweep(CASE / "results" / "model_sweep.csv")
    up = sweeps["ss_cold", "up"]
    assert list(up[:, 0]) == [1.62, 1.71, 1.80, 1.89, 1.98]
    assert up[0, 1] == pytest.approx(0.004 + 0.004 * (1.62 - 1.8))
    assert up[0, 2] == pytest.approx(up[0, 1] + 0.0005)


@pytest.mark.parametrize("name, reader, column", [
    ("corners.csv", datasheet.read_corners, "condition"),
    ("mc-lowv.csv", datasheet.read_mismatch, "dev_5u_pct"),
    ("model.csv", datasheet.read_model, "figure"),
    ("model_sweep.csv", datasheet.read_model_sweep, "transistor_pct"),
])
def test_missing_column_fails(tmp_path, name, reader, column):
    lines = (CASE / "results" / name).read_text().splitlines()
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    names = lines[header].split(",")
    keep = [index for index, field in enumerate(names) if field != column]
    lines[header:] = [",".join(line.split(",")[index] for index in keep) for line in lines[header:]]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=column):
        reader(path)


@pytest.mark.parametrize("name, reader, before, after, message", [
    ("corners.csv", datasheet.read_corners, "error_up,,tt,0.0052,%", "error_up,,tt,0.0052%", "fields"),
    ("corners.csv", datasheet.read_corners, "error_up,,tt,0.0052,%", "error_up,,tt,n/a,%", "n/a"),
    ("mc-lowv.csv", datasheet.read_mismatch, "\n3,", "\n4,", "sample '4'"),
    ("model.csv", datasheet.read_model, "tt,model_yield_pct,99.99", "tt,model_yield_pct,nan", "nan"),
    ("model.csv", datasheet.read_model, "tt,model_yield_pct", "tt,model_yeld_pct", "not understood"),
    ("model.csv", datasheet.read_model, "tt,agree_up_pp", "hot,agree_up_pp", "unknown corner"),
    ("model.csv", datasheet.read_model, "ff_hot,model_noise_up_pa", "tt,model_noise_up_pa", "twice"),
    ("model_sweep.csv", datasheet.read_model_sweep, "ff_hot,1.98,2u5", "ff_hot,1.98,2u", "unknown output"),
])
def test_garbled_record_fails(tmp_path, name, reader, before, after, message):
    text = (CASE / "results" / name).read_text()
    assert before in text
    path = tmp_path / name
    path.write_text(text.replace(before, after, 1))
    with pytest.raises(MeasurementError, match=message):
        reader(path)


def test_model_without_its_yield_fails(tmp_path):
    text = (CASE / "results" / "model.csv").read_text()
    path = tmp_path / "model.csv"
    path.write_text("\n".join(line for line in text.splitlines() if "model_yield_pct" not in line) + "\n")
    with pytest.raises(MeasurementError, match="model_yield_pct"):
        datasheet.read_model(path)


def test_sweep_missing_a_corner_fails(tmp_path):
    text = (CASE / "results" / "model_sweep.csv").read_text()
    path = tmp_path / "model_sweep.csv"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("ff_hot,")) + "\n")
    with pytest.raises(MeasurementError, match="at ff_hot over 0 points"):
        datasheet.read_model_sweep(path)


def test_record_without_rows_fails(tmp_path):
    path = tmp_path / "model.csv"
    path.write_text("# only a comment\ncorner,figure,value\n")
    with pytest.raises(MeasurementError, match="no rows"):
        datasheet.read_model(path)


# a whole generation

def test_generation_from_the_case(tmp_path):
    output = generate(case(tmp_path), tmp_path)
    text = output.read_text()
    print(text)
    assert text.startswith("# alertbias datasheet\n\nThis datasheet is generated by `make datasheet`")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    expected = [
        "| Systematic error of iout_up | 0.0027 (ss_cold) | 0.0052 | 0.0052 (tt) | % | at most 0.1, "
        f"stretch at most 0.05 | schematic, up_core extracted | {MACRO} |",
        "| Systematic error of iout_2u5 | 0.0004 (ss_cold) | 0.0009 | 0.0035 (ff_hot) | % | at most 0.1, "
        f"stretch at most 0.05 | schematic, up_core extracted | {MACRO} |",
        "| Change of iout_dn from 1.62 V to 1.98 V, at 85 C | 0.0029 (ss_cold) | 0.004 | 0.0064 (ff_hot) | % | "
        f"at most 0.2 | schematic, up_core extracted | {MACRO} |",
        "| Error of iout_up, mean -/+ 3 sigma, 50 mismatch samples | -0.99 (ss_cold) | not run | 0.97 (ss_cold) | % | "
        f"at most 1.5 | schematic, up_core extracted | {MACRO} |",
        "| DC loop gain of the feed loop | 35.4 (ff_hot) | 41.1 | 41.7 (ss_cold) | dB | at least 26 | "
        f"schematic, up_core extracted | {MACRO} |",
        f"| Supply current asleep, reference excluded | 0.207 (ff_hot) | not run | 0.207 (ff_hot) | uA | at most 0.5 | "
        f"schematic, up_core extracted | {MACRO} |",
        "| Noise of iout_up at 100 kHz, from .noise | 2.45 (ss_cold) | 2.52 | 2.6 (ff_hot) | pA/rtHz | "
        f"at most 5 (stretch) | schematic, up_core extracted | {MACRO} |",
        "| Distance of iout_dn from vss at its load | 0.4496 (ff_hot) | 0.4497 | 0.4498 (ss_cold) | V | "
        f"0.445 to 0.455 | schematic, up_core extracted | {MACRO} |",
        "| Systematic error of iout_up, up path with the extracted up_core | 0.0027 (ss_cold) | 0.0052 | "
        "0.0052 (tt) | % | at most 0.1 | extracted layout | `signoff run signoff/up_core.toml` |",
        "| Error of iout_up from unequal source wiring of up_core | 0 (every corner) | 0 | 0 (every corner) | % | "
        "at most 0.01 | drawn layout | `signoff run signoff/up_core.toml` |",
        "| Yield, all four outputs within 1.5% of their share | 99.97 (ff_hot) | 99.99 | 99.99 (tt) | % | "
        "not specified | model | `make model` |",
        "| Model against transistors, iout_up error over the supply sweep | 0.0021 (tt) | 0.0021 | 0.0021 (tt) | pp | "
        "at most 0.05 | model | `make model` |",
        "| Systematic error of iout_up | 0.0027 (ss_cold) | 0.00884 (ff_cold_rchigh) | % | at most 0.1, "
        "stretch at most 0.05 |",
        "| Error of iout_5u at 1 V with iout_dn open | 1.49 | 1.65 | 1.43 | 1.43 (ff_hot) to 2.53 (ff_cold_rchigh) "
        f"| % | schematic, up_core extracted | {MACRO}, `make corners` |",
        "| Noise of iout_up at 100 kHz | 2.5 | 2.55 | 2.6 | pA/rtHz |",
        "| Model against transistors, iout_up error over the supply sweep | 0.0021 | not run | not run | pp |",
        "| Unity-gain frequency of the trim loop | 0.71 (ss_cold) | 0.94 | 1.23 (ff_hot) | MHz | not specified | "
        f"schematic, up_core extracted | {MACRO} |",
        "| Systematic error of iout_trim at the reset code 12 | 0.0004 (tt) | 0.0004 | 0.0023 (ff_hot) | % | "
        f"at most 0.1, stretch at most 0.05 | schematic, up_core extracted | {MACRO} |",
        "| Change of iout_trim at code 12 from 1.62 V to 1.98 V, at -40 C | 0.0009 (ss_cold) | 0.0013 | "
        f"0.0015 (ff_hot) | % | at most 0.2 | schematic, up_core extracted | {MACRO} |",
        "| Distance of iout_trim from vss at its load | 0.4496 (ff_hot) | 0.4497 | 0.4498 (ss_cold) | V | "
        f"0.445 to 0.455 | schematic, up_core extracted | {MACRO} |",
        "| DNL against the ideal transfer, largest magnitude | 0.123 (ss_cold) | 0.173 | 0.218 (ff_hot) | LSB | "
        f"at most 0.1 | schematic, up_core extracted | {MACRO} |",
        "| DNL, mean -/+ 3 sigma, 50 mismatch samples | 0.031 (ss_cold) | not run | 0.297 (ss_cold) | "
        f"LSB | at most 0.5 | schematic, up_core extracted | {MACRO} |",
        "| Change of iout_2u5 within 2 us of a full-scale write | 0.027 (ss_cold) | 0.033 | 0.044 (ff_hot) | % | "
        f"at most 0.1 | schematic, up_core extracted | {MACRO} |",
        "| Current of iout_trim asleep, codes 0, 12 and 31 | 0.0011 (ss_cold) | 0.002 | 0.031 (ff_hot) | nA | "
        f"at most 10 | schematic, up_core extracted | {MACRO} |",
        "| Failures of the trim logic's self-checking bench | 0 (tt) | 0 | 0 (tt) | failures | at most 0 | "
        f"RTL in Icarus | {MACRO} |",
    ]
    for row in expected:
        assert row in rows
    # the 200-sample row comes from the samples of the record
    stats = datasheet.mismatch_figures(datasheet.read_mismatch(CASE / "results" / "mc-lowv.csv")["samples"]["up"])
    assert (f"| Error of iout_up, mean -/+ 3 sigma, 40 mismatch samples | {datasheet.number(stats['low'])} "
            f"(ss_cold) | not run | {datasheet.number(stats['high'])} (ss_cold) |") in text
    # no empty cell anywhere
    for row in rows:
        assert all(field.strip() for field in row.strip("|").split("|")), row
    # the wake-up plot shows tt and the slowest corner
    assert "Wake-up after `pd` falls at tt and ff_hot; ff_hot settles last" in text
    pictures = sorted(path.name for path in (output.parent / "datasheet").iterdir())
    assert pictures == ["compliance.png", "dac_linearity.png", "dac_step.png", "loop_dn.png", "loop_feed.png",
                        "loop_trim.png", "loop_up.png", "mismatch.png", "model_sweep.png", "ramp.png", "wake.png"]
    for name in pictures:
        assert f"(datasheet/{name})" in text
        assert (output.parent / "datasheet" / name).stat().st_size < 80_000
    assert "![up_core layout](" in text


def test_generation_repeats_exactly(tmp_path):
    folder = case(tmp_path)
    first = generate(folder, tmp_path / "first")
    second = generate(folder, tmp_path / "second")
    assert first.read_text() == second.read_text().replace("second", "first")
    for path in sorted((first.parent / "datasheet").iterdir()):
        assert path.read_bytes() == (second.parent / "datasheet" / path.name).read_bytes(), path.name


@pytest.mark.parametrize("missing", [
    "runs/alertbias/spec/values.csv", "runs/up_core/spec/values.csv", "runs/up_core/report.json",
    "runs/alertbias/spec/wake/ss_cold/wake.txt", "runs/alertbias/spec/ramp/tt",
    "runs/alertbias/spec/stab/ff_hot/post.log", "runs/alertbias/spec/compliance/tt/compliance_v2u5",
    "runs/alertbias/spec/dc/tt/cells.spice", "results/corners.csv", "results/mc-lowv.csv",
    "results/model.csv", "results/model_sweep.csv", "runs/alertbias/spec/trim/ss_cold/trim.txt",
    "runs/alertbias/spec/trim_step/ff_hot", "runs/alertbias/spec/flow/tt/figures.txt", "results/mc-trim.csv",
])
def test_missing_input_fails(tmp_path, missing):
    folder = case(tmp_path)
    path = folder / missing
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()
    with pytest.raises(MeasurementError) as error:
        generate(folder, tmp_path)
    assert Path(missing).name in str(error.value) or Path(missing).parent.name in str(error.value)
    assert not (tmp_path / "doc").exists()


def test_missing_layout_picture_fails(tmp_path):
    folder = case(tmp_path)
    with pytest.raises(MeasurementError, match="nowhere.png"):
        datasheet.generate(ROOT, folder / "runs", folder / "results", tmp_path / "doc" / "datasheet.md",
                           None, tmp_path / "nowhere.png")


@pytest.mark.parametrize("before, after, message", [
    ("error_dn,tt,0.0007,%,schematic", "error_dn,tt,0.0007%,schematic", "five fields"),
    ("error_dn,tt,0.0007,%,schematic", "error_dn,tt,abc,%,schematic", "abc"),
    ("wake_pd,tt,2.11,us,schematic", "wake_pdx,tt,2.11,us,schematic", "wake_pdx"),
    ("active_current,tt,37.76,uA,schematic\n", "", "active_current"),
    ("logic_reset,tt,0.0,outputs,configured\n", "", "holds no row logic_reset"),
    ("mismatch_dnl_trim,", "mismatch_dnl_trimx,", "mismatch_dnl_trimx, which the datasheet does not place"),
    ("kick_trim_5u,tt,0.031,", "kick_trim_5u,tt,0.031 %,", "kick_trim_5u"),
])
def test_garbled_sign_off_table_fails(tmp_path, before, after, message):
    folder = case(tmp_path)
    path = folder / "runs" / "alertbias" / "spec" / "values.csv"
    text = path.read_text()
    assert before in text
    path.write_text(text.replace(before, after, 1))
    with pytest.raises(MeasurementError, match=message):
        generate(folder, tmp_path)


def test_garbled_waveform_fails(tmp_path):
    folder = case(tmp_path)
    path = folder / "runs" / "alertbias" / "spec" / "wake" / "tt" / "wake.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="wake.txt"):
        generate(folder, tmp_path)


def test_corners_record_of_other_corners_fails(tmp_path):
    folder = case(tmp_path)
    path = folder / "results" / "corners.csv"
    path.write_text(path.read_text().replace(",ff_cold_rchigh,", ",ff_cold,"))
    with pytest.raises(MeasurementError, match="not those of signoff/corners.toml"):
        generate(folder, tmp_path)


def test_model_labels_name_each_output_and_loop():
    assert datasheet.model_label("model_gain_dn_db") == ("DC gain of the down loop", "dB")
    assert datasheet.model_label("model_offset_feed_uv") == ("Systematic offset of the feed loop's amplifier", "uV")
    assert datasheet.model_label("tran_err_2u5_pct")[0].startswith("Systematic error of iout_2u5, transistors")
    assert datasheet.model_label("model_err_5u_1v_pct")[0].startswith("Error of iout_5u at 1 V")
    with pytest.raises(MeasurementError, match="not understood"):
        datasheet.model_label("model_err_up_1v_pct")


def test_model_tables_keep_predictions_apart_from_parameters():
    model = {"model_gain_up_db": {"tt": 40.0}, "model_err_up_pct": {"tt": 0.001, "ss_cold": 0.002},
             "agree_up_pp": {"tt": 0.0001}, "model_gds_id_n": {"tt": 0.2}}
    current = {"run": "make model", "differences": []}
    prediction = "\n".join(datasheet.model_table(model, "prediction", current))
    parameter = "\n".join(datasheet.model_table(model, "parameter", current))
    assert "Systematic error of iout_up | 0.001 | 0.002 | not run | %" in prediction
    assert prediction.index("Systematic error of iout_up") < prediction.index("Model against transistors")
    assert "DC gain" not in prediction and "gds/ID of the NMOS unit" in parameter
    assert "DC gain of the up loop | 40 | not run | not run | dB" in parameter


def test_agreement_row_names_the_model_as_its_source():
    run = {"values": {("model_agreement", ""): [("tt", 0.0001)], ("error_up", ""): [("tt", 0.005)]},
           "netlists": {"model_agreement": "schematic", "error_up": "schematic"},
           "units": {"model_agreement": "pp", "error_up": "%"}}
    specs = {"model_agreement": {"figure": "model.agree_up_pp", "max": 0.05},
             "error_up": {"figure": "dc.err_up_pct", "max": 0.1}}
    catalogue = [("error_up", "Error"), ("model_agreement", "Agreement")]
    lines = datasheet.signoff_lines(run, catalogue, specs, ["up_core"], "signoff run x")
    assert "| schematic, up_core extracted |" in lines[0]
    assert "| model against schematic, up_core extracted |" in lines[1]


# the iref pin voltage from the dc runs

def test_iref_pin_voltage_comes_from_the_dc_runs(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    assert ("| iref | input | 10 uA sourced into the pin, which sits at 0.798 V (ff_hot) to 0.844 V (ss_cold) "
            f"(`viref_v` of the `dc` bench of {MACRO}, schematic, up_core extracted) |") in text


@pytest.mark.parametrize("before, after, message", [
    ("viref_v = 0.8444\n", "", "printed no viref_v"),
    ("viref_v = 0.8444\n", "viref_v = 0.84 V\n", "viref_v is not a number"),
    ("dev_dn_pct = 0.0002\n", "", "printed no dev_dn_pct"),
])
def test_dc_run_without_its_figure_fails(tmp_path, before, after, message):
    fails_after_edit(tmp_path, "dc/ss_cold/run.log", before, after, message)


def fails_after_edit(tmp_path, name, before, after, message):
    """Generation from the case with one file of the sign-off run edited stops with `message`."""
    folder = case(tmp_path)
    path = folder / "runs" / "alertbias" / "spec" / name
    text = path.read_text()
    assert before in text
    path.write_text(text.replace(before, after))
    with pytest.raises(MeasurementError, match=message):
        generate(folder, tmp_path)
    assert not (tmp_path / "doc").exists()


def test_dc_run_missing_fails(tmp_path):
    folder = case(tmp_path)
    shutil.rmtree(folder / "runs" / "alertbias" / "spec" / "dc" / "ff_hot")
    with pytest.raises(MeasurementError, match="dc/ff_hot"):
        generate(folder, tmp_path)


# records against the sign-off run

@pytest.mark.parametrize("recorded, signed_off, expected", [
    (0.0036243, 0.0036243, True),
    (0.0036261, 0.0036243, True),
    (0.0036225, 0.0036243, True),
    (0.0036300, 0.0036243, False),
    (0.0036180, 0.0036243, False),
    (-0.0036243, 0.0036243, False),
    (0.0072486, 0.0036243, False),
    (1e-9, 0.0, False),
    (0.0, 0.0, True),
])
def test_record_tolerance_is_relative(recorded, signed_off, expected):
    assert datasheet.agrees(recorded, signed_off) is expected


@pytest.mark.parametrize("recorded, signed_off, expected", [
    (0.000019666, 0.000019639, True),
    (0.000019639, 0.000019666, True),
    (0.000029639, 0.000019639, False),
    (-0.000019639, 0.000019639, False),
    (0.0036261, 0.0036243, True),
    (0.0036300, 0.0036243, False),
])
def test_model_record_has_a_floor_near_zero(recorded, signed_off, expected):
    assert datasheet.agrees(recorded, signed_off, datasheet.MODEL_FLOOR_PCT) is expected


def edit(folder, name, before, after):
    path = folder / "results" / name
    text = path.read_text()
    assert text.count(before) == 1, before
    path.write_text(text.replace(before, after))


def data_rows(text):
    return [line for line in text.splitlines() if line.startswith("| ")]


def test_current_records_are_not_marked(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    assert "stale:" not in text and "differs from" not in text and "| Record |" not in text
    assert "A figure agrees when it lies within 0.1% of the sign-off run's own figure" in text
    assert any(line.endswith("| schematic, up_core extracted | `make mc-lowv` |") for line in data_rows(text))


@pytest.mark.parametrize("after", ["\nwake_pd,,tt,2.12,us\n", "\nwake_pd,,tt,2.10,us\n"])
def test_stale_corners_record_is_marked_by_row(tmp_path, after):
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\nwake_pd,,tt,2.11,us\n", after)
    text = generate(folder, tmp_path).read_text()
    recorded = datasheet.number(float(after.split(",")[3]), 5)
    rows = data_rows(text)
    assert (f"| Wake-up time after pd falls, last output within 0.5% | 2.04 (ss_cold) | 3.59 (ff_cold_rchigh) | us | "
            f"at most 3 | stale: at tt the record holds {recorded} and the sign-off run 2.11 |") in rows
    assert any(line.startswith("| Systematic error of iout_up | 0.0027 (ss_cold) | 0.00884 (ff_cold_rchigh) |")
               and line.endswith("| stale: its record holds wake_pd "
                                 f"{recorded} at tt and the sign-off run 2.11 |") for line in rows)
    assert "Note that the record of `make corners` differs from `signoff run signoff/alertbias.toml` in wake_pd " \
           "at tt, so it was made from another state of the design" in text
    # the open-output table takes its spread from the same record
    assert any(line.startswith("| Error of iout_5u at 1 V with iout_dn open |")
               and "`make corners`, stale: its record holds wake_pd" in line for line in rows)
    # the other records stay current
    assert "`make model`, stale" not in text and "`make mc-lowv`, stale" not in text


def test_stale_corners_record_at_ff_hot_is_marked(tmp_path):
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\nerror_dn,,ff_hot,0.0033,%\n", "\nerror_dn,,ff_hot,0.0034,%\n")
    text = generate(folder, tmp_path).read_text()
    assert "stale: at ff_hot the record holds 0.0034 and the sign-off run 0.0033 |" in text


def test_corners_record_with_a_row_of_its_own_is_stale(tmp_path):
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\nwake_pd,,tt,2.11,us\n", "\nwake_pd,,tt,2.11,us\nmodel_agreement,,tt,0.0001,pp\n")
    text = generate(folder, tmp_path).read_text()
    assert "its record holds model_agreement 0.0001 at tt and the sign-off run nothing" in text


def test_corners_record_missing_a_figure_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\nerror_5u,,ss_cold,0.0003,%\n", "\n")
    with pytest.raises(MeasurementError, match="holds no error_5u at ss_cold; rerun make corners"):
        generate(folder, tmp_path)
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("before, after", [
    ("dev_up_pct=-0.0027,", "dev_up_pct=-0.0028,"),
    ("dev_up_pct=-0.0027,", "dev_up_pct=-0.0026,"),
    ("dev_up_pct=-0.0027,", "dev_up_pct=0.0027,"),
])
def test_stale_mismatch_record_is_marked(tmp_path, before, after):
    folder = case(tmp_path)
    edit(folder, "mc-lowv.csv", before, after)
    text = generate(folder, tmp_path).read_text()
    recorded = after.split("=")[1].rstrip(",")
    mark = f"`make mc-lowv`, stale: at ss_cold the record holds {recorded} and the sign-off run -0.0027 |"
    assert any(line.startswith("| Error of iout_up, mean -/+ 3 sigma, 40 mismatch samples") and line.endswith(mark)
               for line in data_rows(text))
    assert f"The record is stale: at ss_cold the record holds {recorded}" not in text
    assert f"The record is stale: its record holds nominal dev_up_pct {recorded} at ss_cold" in text


def test_stale_mismatch_record_on_another_output_marks_the_row(tmp_path):
    folder = case(tmp_path)
    edit(folder, "mc-lowv.csv", "dev_2u5_pct=0.0004", "dev_2u5_pct=0.0008")
    text = generate(folder, tmp_path).read_text()
    assert ("`make mc-lowv`, stale: its record holds nominal dev_2u5_pct 0.0008 at ss_cold and the sign-off "
            "run 0.0004 |") in text


@pytest.mark.parametrize("before, after, message", [
    ("# Nominal: dev_up_pct=-0.0027, dev_dn_pct=0.0002, dev_5u_pct=0.0003, dev_2u5_pct=0.0004\n", "",
     "no single '# Nominal:' line"),
    (", dev_5u_pct=0.0003", "", "gives no nominal dev_5u_pct"),
    ("dev_dn_pct=0.0002", "dev_dn_pct=0.0002 %", "dev_dn_pct is not a number"),
    ("dev_dn_pct=0.0002", "dev_dn_pct 0.0002", "not understood"),
])
def test_mismatch_record_without_its_nominal_figure_fails(tmp_path, before, after, message):
    record_fails_after_edit(tmp_path, "mc-lowv.csv", before, after, message)


def record_fails_after_edit(tmp_path, name, before, after, message):
    """Generation from the case with one record edited stops with `message` and writes nothing."""
    folder = case(tmp_path)
    edit(folder, name, before, after)
    with pytest.raises(MeasurementError, match=message):
        generate(folder, tmp_path)
    assert not (tmp_path / "doc").exists()


@pytest.mark.parametrize("after", ["tt,tran_err_up_pct,-0.0053\n", "tt,tran_err_up_pct,-0.0051\n",
                                   "tt,tran_err_up_pct,0.0052\n"])
def test_stale_model_record_is_marked(tmp_path, after):
    folder = case(tmp_path)
    edit(folder, "model.csv", "tt,tran_err_up_pct,-0.0052\n", after)
    text = generate(folder, tmp_path).read_text()
    recorded = after.strip().split(",")[2]
    rows = data_rows(text)
    other = f"stale: its record holds tran_err_up_pct {recorded} at tt and the sign-off run -0.0052"
    assert any(line.startswith("| Yield, all four outputs within 1.5% of their share |")
               and line.endswith(f"| model | `make model`, {other} |") for line in rows)
    assert any(line.startswith("| Systematic error of iout_up, transistors")
               and line.endswith(f"| % | stale: at tt the record holds {recorded} and the sign-off run -0.0052 |")
               for line in rows)
    assert any(line.startswith("| Systematic error of iout_dn, transistors") and line.endswith(f"| % | {other} |")
               for line in rows)
    assert "Note that the record of `make model` differs from" in text
    assert "lines the model. The record is stale: its record holds tran_err_up_pct" in text


def test_stale_model_record_at_ss_cold_is_marked(tmp_path):
    folder = case(tmp_path)
    edit(folder, "model.csv", "ss_cold,tran_err_dn_pct,0.0002\n", "ss_cold,tran_err_dn_pct,0.00025\n")
    text = generate(folder, tmp_path).read_text()
    assert "stale: at ss_cold the record holds 0.00025 and the sign-off run 0.0002 |" in text


def test_model_record_missing_a_transistor_error_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder, "model.csv", "ff_hot,tran_err_5u_pct,-0.0034\n", "")
    with pytest.raises(MeasurementError, match="gives no tran_err_5u_pct at ff_hot; rerun make model"):
        generate(folder, tmp_path)
    assert not (tmp_path / "doc").exists()


def test_grid_section_describes_the_grid(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    assert "### Over the corner grid" in text
    assert "at the three sign-off corners and at the 14 corners of the grid" in text
    assert "least and greatest value over those 17 corners" in text
    assert "| Figure | tt | ss_cold | ff_hot | 17 corners | Unit | Source | Run |" in text
    assert "crossing" not in text and "eight corners" not in text.lower()


# the trim DAC

def section(text, heading):
    start = text.index(f"\n{heading}\n")
    end = text.index("\n## ", start + len(heading) + 2)
    return text[start:end]


def test_trim_rows_fill_their_own_table(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    table = data_rows(section(text, "### Rows"))
    labels = [line.split(" | ")[0][2:] for line in table[1:]]
    expected = []
    for name, label in datasheet.TRIM_ROWS:
        if name == "supply_trim":
            expected += [label + ", at -40 C", label + ", at 85 C"]
        elif name == "mismatch_monotonic_trim":
            expected.append(label + ", worst of 50 mismatch samples")
        elif name.startswith("mismatch_"):
            expected.append(label + ", 50 mismatch samples")
        else:
            expected.append(label)
    assert labels == expected
    # the trim DAC's rows stand in its table alone, and its loop's unity-gain frequency beside the other loops
    electrical = section(text, "## Electrical characteristics")
    assert "iout_trim" not in electrical and "DNL" not in electrical
    assert "| Unity-gain frequency of the trim loop |" in electrical
    shown = "\n".join(table)
    assert "| Error of the quarter stack against a quarter of a unit | 0.057 (ss_cold) | 0.08 | 0.1 (ff_hot) | LSB | " \
           "at most 0.05 |" in shown
    assert "| Unknown or floating outputs of the trim logic after reset | 0 (tt) | 0 | 0 (tt) | outputs | at most 0 |" \
           in shown
    assert "![Trim loop](datasheet/loop_trim.png)" in text


def test_stab_log_without_the_trim_loop_fails(tmp_path):
    folder = case(tmp_path)
    path = folder / "runs" / "alertbias" / "spec" / "stab" / "ss_cold" / "post.log"
    text = path.read_text()
    assert "f_unity_trim_mhz = 0.7100\n" in text
    path.write_text(text.replace("f_unity_trim_mhz = 0.7100\n", ""))
    with pytest.raises(MeasurementError, match="printed no f_unity_trim_mhz"):
        generate(folder, tmp_path)
    assert not (tmp_path / "doc").exists()


def test_waveform_without_the_trim_output_fails(tmp_path):
    folder = case(tmp_path)
    path = folder / "runs" / "alertbias" / "spec" / "ramp" / "ff_hot" / "ramp.txt"
    columns = settling_columns(2, ramp=True)
    del columns["trim"]
    write_table(path, columns)
    with pytest.raises(MeasurementError, match="lacks the columns \\['trim'\\]"):
        generate(folder, tmp_path)


def test_corners_record_missing_a_trim_row_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\ndnl_trim,,ff_hot,0.218,LSB\n", "\n")
    with pytest.raises(MeasurementError, match="holds no dnl_trim at ff_hot; rerun make corners"):
        generate(folder, tmp_path)


@pytest.mark.parametrize("value", ["0.031", "0.62"])
def test_dac_mismatch_rows_are_not_compared_with_the_corners_record(tmp_path, value):
    # the corners run does not hold the DAC's mismatch rows, so a record line of theirs, whatever
    # its value, is neither compared nor missed
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\nwake_pd,,tt,2.11,us\n",
         f"\nwake_pd,,tt,2.11,us\nmismatch_dnl_trim,3sigma of 50 samples,ss_cold,{value},LSB\n")
    text = generate(folder, tmp_path).read_text()
    assert "stale:" not in text and "differs from" not in text and "| Record |" not in text
    assert any(line.startswith("| DNL, mean -/+ 3 sigma, 50 mismatch samples |") for line in data_rows(text))


def test_corners_check_compares_only_the_rows_it_is_given():
    macro = {"values": {("error_up", ""): [("tt", 0.1), ("ss_cold", 0.2), ("ff_hot", 0.3)],
                        ("mismatch_dnl_trim", "3sigma of 50 samples"): [("ss_cold", 0.1), ("ss_cold", 0.3)]}}
    record = {"path": "corners.csv", "values": {("error_up", ""): [("tt", 0.1), ("ss_cold", 0.25),
                                                                    ("ff_hot", 0.3)]}}
    check = datasheet.corners_check(macro, record, {"error_up"})
    assert [(difference["key"], difference["corner"]) for difference in check["differences"]] == \
        [(("error_up", ""), "ss_cold")]
    with pytest.raises(MeasurementError, match="holds no mismatch_dnl_trim"):
        datasheet.corners_check(macro, record)


def test_stale_trim_row_of_the_corners_record_is_named(tmp_path):
    folder = case(tmp_path)
    edit(folder, "corners.csv", "\nleak_trim,,ff_hot,0.031,nA\n", "\nleak_trim,,ff_hot,0.033,nA\n")
    text = generate(folder, tmp_path).read_text()
    assert "differs from `signoff run signoff/alertbias.toml` in leak_trim at ff_hot" in text
    assert "stale: its record holds leak_trim 0.033 at ff_hot and the sign-off run 0.031 |" in text
    # the trim table comes from the sign-off run itself
    assert "stale" not in section(text, "## Trim DAC")


def trim_run(lines):
    """The sign-off run of the case with some of its trim lines replaced."""
    values = (CASE / "runs" / "alertbias" / "spec" / "values.csv").read_text()
    for before, after in lines:
        assert before in values
        values = values.replace(before, after)
    return values


LOGIC_SPECS = {"logic_bench": {"name": "logic_bench", "figure": "logic.failures", "max": 0}}


def logic_run(tmp_path, netlist):
    """The case's sign-off run with the logic rows' netlist field replaced."""
    out = tmp_path / "alertbias"
    (out / "spec").mkdir(parents=True)
    (out / "spec" / "values.csv").write_text(trim_run([
        ("logic_bench,tt,0.0,failures,configured", f"logic_bench,tt,0.0,failures,{netlist}"),
        ("logic_reset,tt,0.0,outputs,configured", f"logic_reset,tt,0.0,outputs,{netlist}")]))
    return datasheet.read_signoff(out)


def test_logic_rows_from_a_bench_without_cells(tmp_path):
    run = logic_run(tmp_path, "configured")
    line, = datasheet.signoff_lines(run, [("logic_bench", "Failures")], LOGIC_SPECS, ["up_core"], "run")
    assert line.startswith("| Failures | 0 (tt) | 0 | 0 (tt) | failures | at most 0 | RTL in Icarus |")


def test_sampled_row_without_a_statistic_makes_one_row(tmp_path):
    out = tmp_path / "alertbias"
    (out / "spec").mkdir(parents=True)
    # one sample of 50 with a falling code, so the row shows the worst sample, not the first
    (out / "spec" / "values.csv").write_text(trim_run([
        ("mismatch_monotonic_trim,ss_cold sample 17,0.0,", "mismatch_monotonic_trim,ss_cold sample 17,2.0,")]))
    run = datasheet.read_signoff(out)
    specs = {"mismatch_monotonic_trim": {"name": "mismatch_monotonic_trim", "figure": "trim.nonmonotonic", "max": 0}}
    lines = datasheet.signoff_lines(run, [("mismatch_monotonic_trim", "Falling codes")], specs, [], "run")
    assert len(lines) == 1
    assert lines[0].startswith("| Falling codes, worst of 50 mismatch samples | 0 (ss_cold) | not run | 2 (ss_cold) |")


def test_unknown_netlist_fails(tmp_path):
    run = logic_run(tmp_path, "nokit")
    with pytest.raises(datasheet.DatasheetError, match="unknown netlist 'nokit'"):
        datasheet.signoff_lines(run, [("logic_bench", "Failures")], LOGIC_SPECS, [], "run")


# the DAC section

def test_transfer_table_gives_each_code_with_its_signed_inl(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    transfer = section(text, "### Transfer").split("### Code writes")[0]
    rows = data_rows(transfer)
    assert rows[0] == "| Code | Share of iref | tt: uA (INL, LSB) | ss_cold: uA (INL, LSB) | ff_hot: uA (INL, LSB) |"
    assert len(rows) == 1 + 32
    # code 3 uses the half and the quarter: 0.1, 0.2 and 0.3 LSB low at the three corners
    assert rows[1 + 3] == "| 3 | 7/16 | 4.3125 (-0.100) | 4.2542 (-0.200) | 4.1959 (-0.300) |"
    assert rows[1 + 12].startswith("| 12 | 16/16 | 10.0000 (+0.000) | 10.0100 (+0.000) |")
    assert "is 10 uA at tt, 10.01 uA at ss_cold, 10.02 uA at ff_hot" in transfer


def test_settling_rows_name_the_load_they_were_taken_with(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    conditions = section(text, "## Operating conditions")
    assert "| Trimmed load |" in conditions
    assert "`iout_trim` sits 0.45 V above vss at every code" in conditions
    settling = [row for row in data_rows(section(text, "### Rows")) if row.startswith("| Settling")]
    assert len(settling) == 3
    assert all("with iout_trim held 0.45 V above vss at both codes |" in row for row in settling)
    writes = section(text, "### Code writes").split("### Mismatch and the model")[0]
    assert "taken in this bench, with `iout_trim` held 0.45 V above vss at both codes." in writes
    assert "settles more slowly than these figures" in writes


def test_full_scale_step_known_answer():
    table = trim_step_columns(1)
    step = datasheet.full_scale_step(table)
    # the window opens half a microsecond before the 0 to 31 write and closes at the next write
    assert step["time"][0] == pytest.approx(-0.5e-6, rel=2e-2)
    assert step["time"][-1] == pytest.approx(3e-6, rel=1e-2)
    assert step["trim"][0] == pytest.approx(4 * 10e-6 / 16, rel=1e-9)
    assert step["trim"][-1] == pytest.approx(35 * 10e-6 / 16, rel=1e-9)
    # iout_dn dips 0.2% at the write and recovers; the half-sample of the dip in the mean before the write
    # leaves 0.0005% above it
    assert float(np.min(step["dn"])) == pytest.approx(-0.2, rel=1e-2)
    assert float(np.max(step["dn"])) == pytest.approx(0.0005, rel=1e-2)


def test_full_scale_step_without_every_write_fails():
    table = trim_step_columns(0)
    table["we"][table["time"] > 12e-6] = 0.0
    with pytest.raises(MeasurementError, match="found 4 write pulses on we, not the 5"):
        datasheet.full_scale_step(table)


@pytest.mark.parametrize("spikes", [(-50e-6, -80e-6, 30e-6), (30e-6, -80e-6, -50e-6)])
def test_spike_text_gives_the_largest_magnitude_with_its_sign(spikes):
    steps = {corner: datasheet.full_scale_step(trim_step_columns(index, spike))
             for index, (corner, spike) in enumerate(zip(CORNERS, spikes))}
    assert datasheet.spike_text(steps) == "-80 uA at ss_cold"


def test_logic_table_gives_each_corner_in_its_column(tmp_path):
    text = generate(case(tmp_path), tmp_path).read_text()
    logic = section(text, "### Logic and write timing").split("### Rows")[0]
    assert "| Setup of trim_code before the clock edge | 2.2 | 0.7 | ns |" in logic
    assert "| Hold of trim_we after the clock edge | -0.95 | -0.23 | ns |" in logic
    assert "| Highest clock frequency | 160 | 480 | MHz |" in logic
    assert "in 84 cells of `sky130_fd_sc_hd`" in logic and "950.5 um2 of cell area" in logic
    rows = data_rows(section(text, "### Rows"))
    assert any(row.startswith("| Worst hold slack of the logic at 50 MHz, fast Liberty | 0.12 (tt) |")
               and "| routed logic, OpenSTA with its extracted parasitics |" in row for row in rows)
    # the logic bench's rows still name the RTL
    assert any(row.startswith("| Failures of the trim logic's self-checking bench |") and "| RTL in Icarus |" in row
               for row in rows)


@pytest.mark.parametrize("before, after, message", [
    ("fmax_fast_mhz = 480\n", "", "printed no fmax_fast_mhz"),
    ("trim_we_hold_slow_ns = -0.95\n", "trim_we_hold_slow_ns = nan\n", "trim_we_hold_slow_ns"),
])
def test_flow_figures_missing_or_garbled_fail(tmp_path, before, after, message):
    fails_after_edit(tmp_path, "flow/tt/figures.txt", before, after, message)


def dac_model_rows(text):
    return data_rows(section(text, "### Mismatch and the model").split("### Logic")[0])


def test_dac_model_table_puts_model_and_transistors_side_by_side(tmp_path):
    rows = dac_model_rows(generate(case(tmp_path), tmp_path).read_text())
    assert "| Systematic DNL, model | 0.171 | 0.121 | 0.215 | LSB | model | `make model` |" in rows
    assert ("| Systematic INL, transistors | 0.173 | 0.123 | 0.218 | LSB | schematic, up_core extracted | "
            "`make model` |") in rows
    assert "| Yield, monotonic with DNL within 0.5 LSB and INL within 1 LSB, model | not run | 99.98 | not run | % |" \
        in "\n".join(rows)
    assert ("| DNL, mean + 3 sigma over 4 transistor samples | not run | 0.297 | not run | LSB | "
            "schematic, up_core extracted | `make mc-trim` |") in rows


def test_stale_trim_mismatch_record_is_marked(tmp_path):
    folder = case(tmp_path)
    path = folder / "runs" / "alertbias" / "spec" / "values.csv"
    text = path.read_text()
    before = 'mismatch_dnl_trim,"ss_cold, 3sigma of 50 samples",0.297,'
    assert text.count(before) == 1
    path.write_text(text.replace(before, before.replace("0.297", "0.31")))
    rows = dac_model_rows(generate(folder, tmp_path).read_text())
    assert any(row.startswith("| DNL, mean + 3 sigma over 4 transistor samples | not run | 0.297 |")
               and row.endswith("`make mc-trim`, stale: at ss_cold the record holds 0.29697 and the sign-off "
                                "run 0.31 |") for row in rows)
    # the INL row of the same record names the figure that differs
    assert any(row.startswith("| INL, mean + 3 sigma") and "stale: its record holds 3-sigma dnl_lsb 0.29697" in row
               for row in rows)


@pytest.mark.parametrize("before, after, message", [
    (", inl_lsb=0.41", ", inl=0.41", "the 3-sigma inl_lsb of the '# Three sigma:' line is not that of the samples"),
    ("ss_cold,2,0.1782,", "ss_cold,3,0.1782,", "sample line 2 is .*, expected ss_cold, sample 2"),
    ("ss_cold,3,0.0818,0.1388,", "ss_cold,3,0.0818,-,", "inl_lsb"),
    ("ss_cold,4,0.1782,", "ss_cold,4,0.1783,", "the 3-sigma dnl_lsb .* is not that of the samples"),
])
def test_garbled_trim_mismatch_record_fails(tmp_path, before, after, message):
    record_fails_after_edit(tmp_path, "mc-trim.csv", before, after, message)


def test_model_record_of_another_dac_is_stale(tmp_path):
    folder = case(tmp_path)
    edit(folder, "model.csv", "ff_hot,tran_dnl_trim_lsb,0.218\n", "ff_hot,tran_dnl_trim_lsb,0.2\n")
    rows = dac_model_rows(generate(folder, tmp_path).read_text())
    assert any(row.startswith("| Systematic DNL, transistors |")
               and row.endswith("stale: at ff_hot the record holds 0.2 and the sign-off run 0.218 |") for row in rows)


def test_model_record_without_the_dac_fails(tmp_path):
    folder = case(tmp_path)
    edit(folder, "model.csv", "ss_cold,model_3sigma_dnl_trim_lsb,0.281\n", "")
    with pytest.raises(MeasurementError, match="gives no model_3sigma_dnl_trim_lsb; rerun make model"):
        generate(folder, tmp_path)
