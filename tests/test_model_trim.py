import math
import statistics
from pathlib import Path

import numpy as np
import pytest

from alertbias import record as runs_record
from alertbias.measure import MeasurementError
from model import bench, blocks, record, sizes
from model import equations as eq
from model.equations import ModelError

CASES = Path(__file__).parent / "cases" / "model"
SHARES = blocks.TRIM_SHARES


def ratios(quarter=1.0, half=1.0, segment=1.0):
    return np.array([quarter, half] + [segment] * 7)


def dac(quarter=1.0, half=1.0, segment=1.0, unit=1.0):
    return eq.trim_currents(unit, 1.0, ratios(quarter, half, segment), SHARES)


# code currents and linearity, known answers

def test_ideal_dac_is_four_plus_code():
    assert dac() == pytest.approx(4.0 + np.arange(32), rel=1e-12)
    found = bench.linearity(dac())
    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert found["inl_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_steering_follows_the_decoder():
    steering = eq.trim_steering()
    assert steering[3].tolist() == [1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert steering[4].tolist() == [0, 0, 1, 0, 0, 0, 0, 0, 0]
    assert steering[31].tolist() == [1] * 9
    assert steering[13].tolist() == [1, 0, 1, 1, 1, 0, 0, 0, 0]


def test_half_low_by_four_percent():
    # the half carries 2 x 0.96 LSB, so every code with it is 0.08 LSB low
    currents = dac(half=0.96)
    assert currents[2] == pytest.approx(5.92, rel=1e-12)
    assert currents[4] == pytest.approx(8.0, rel=1e-12)
    found = bench.linearity(currents)
    assert found["inl_lsb"] == pytest.approx(0.08, rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.08, rel=1e-9)
    assert found["half_lsb"] == pytest.approx(0.08, rel=1e-9)
    assert found["quarter_lsb"] == pytest.approx(0.0, abs=1e-12)


def test_half_and_quarter_low_add_at_code_three():
    # quarter 0.05 LSB low and half 0.08 LSB low: code 3 is 0.13 LSB low, and the step to 4 0.13 high
    currents = dac(quarter=0.95, half=0.96)
    assert currents[3] == pytest.approx(6.87, rel=1e-12)
    assert currents[1] - currents[0] == pytest.approx(0.95, rel=1e-12)
    found = bench.linearity(currents)
    assert found["dnl_lsb"] == pytest.approx(0.13, rel=1e-9)
    assert found["inl_lsb"] == pytest.approx(0.13, rel=1e-9)
    assert found["nonmonotonic"] == 0


def test_a_high_stack_turns_the_sign():
    currents = dac(quarter=1.05, half=0.96)
    assert currents[3] == pytest.approx(6.97, rel=1e-12)
    assert bench.linearity(currents)["inl_lsb"] == pytest.approx(0.08, rel=1e-9)


@pytest.mark.parametrize("quarter, half, code_three", [(0.9, 0.99, 0.12), (0.99, 0.9, 0.21)])
def test_stack_errors_in_either_order(quarter, half, code_three):
    found = bench.linearity(dac(quarter=quarter, half=half))
    assert found["inl_lsb"] == pytest.approx(code_three, rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(code_three, rel=1e-9)
    assert found["half_lsb"] == pytest.approx(2 * (1 - half), rel=1e-9)
    assert found["quarter_lsb"] == pytest.approx(1 - quarter, rel=1e-9)


def test_unit_error_is_a_gain_error():
    # every copy 1% high: code 31 is 0.35 LSB high and every step 0.01 LSB long
    found = bench.linearity(dac(unit=1.01))
    assert found["inl_lsb"] == pytest.approx(0.35, rel=1e-9)
    assert found["inl_worst_code"] == 31
    assert found["dnl_lsb"] == pytest.approx(0.01, rel=1e-9)


def test_segment_low_falls_at_its_step():
    # a segment 30% low makes each step onto a new segment 0.2 LSB short of falling
    currents = dac(segment=0.7)
    assert currents[4] - currents[3] == pytest.approx(4 * 0.7 - 3, rel=1e-9)
    assert bench.linearity(currents)["nonmonotonic"] == 7


def test_trim_currents_need_nine_sources():
    with pytest.raises(ModelError):
        eq.trim_currents(1.0, 1.0, np.ones(8), SHARES[:8])
    with pytest.raises(ModelError):
        eq.trim_currents(0.0, 1.0, ratios(), SHARES)


# statistics

def test_three_sigma_is_mean_plus_three_sample_sigmas():
    assert runs_record.three_sigma([1.0, 2.0, 3.0]) == pytest.approx(5.0, rel=1e-12)
    assert runs_record.three_sigma([3.0, 1.0, 2.0]) == pytest.approx(5.0, rel=1e-12)
    with pytest.raises(MeasurementError):
        runs_record.three_sigma([1.0])
    with pytest.raises(MeasurementError):
        runs_record.three_sigma([1.0, math.nan])


def test_relative_sigma_pools_columns():
    first = np.array([0.99, 1.01]) * 2e-6
    second = np.array([0.97, 1.03]) * 5e-7
    expected = math.sqrt((2 * 0.01 ** 2 + 2 * 0.03 ** 2) / 2)
    assert eq.relative_sigma(np.stack([first, second], axis=1)) == pytest.approx(expected, rel=1e-9)
    assert eq.relative_sigma(np.stack([second, first], axis=1)) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ModelError):
        eq.relative_sigma(np.array([[1e-6]]))


def test_yield_counts_monotonic_parts_within_both_limits():
    assert eq.trim_yield([0.1, 0.6, 0.2, 0.1], [0.5, 0.5, 1.2, 0.5], [0, 0, 0, 1]) == pytest.approx(0.25, rel=1e-12)
    assert eq.trim_yield([0.5], [1.0], [0]) == 1.0
    with pytest.raises(ModelError):
        eq.trim_yield([0.1, 0.2], [0.1], [0])


QUIET = {"unit": 0.0, "half": 0.0, "quarter": 0.0, "reference": 0.0, "common": 0.0}


def spread(currents):
    found = [bench.linearity(draw) for draw in currents]
    return (np.array([item["dnl_lsb"] for item in found]), np.array([item["inl_lsb"] for item in found]),
            np.array([item["nonmonotonic"] for item in found]))


def test_draws_without_mismatch_are_the_systematic_dac():
    currents = eq.trim_draws(1.0, ratios(quarter=0.95, half=0.96), SHARES, QUIET, 5, 7)
    assert currents == pytest.approx(np.tile(dac(quarter=0.95, half=0.96), (5, 1)), rel=1e-12)


def test_half_spread_known_answer():
    # the half alone moves the codes with it by 2 sigma z LSB: DNL = INL = 2 sigma |z|, so 3 sigma of
    # each is 2 sigma (sqrt(2 / pi) + 3 sqrt(1 - 2 / pi)), and DNL over 0.5 LSB (|z| > 1.96) fails 5%
    sigma = dict(QUIET, half=0.25 / 1.96)
    dnl, inl, falling = spread(eq.trim_draws(1.0, ratios(), SHARES, sigma, 10000, 3))
    folded = math.sqrt(2 / math.pi) + 3 * math.sqrt(1 - 2 / math.pi)
    assert runs_record.three_sigma(inl) == pytest.approx(2 * sigma["half"] * folded, rel=0.03)
    assert runs_record.three_sigma(dnl) == pytest.approx(2 * sigma["half"] * folded, rel=0.03)
    assert eq.trim_yield(dnl, inl, falling) == pytest.approx(0.95, rel=0.01)


def test_reference_spread_scales_every_code():
    # the reference group g high leaves every copy at 1 / (1 + g): INL at code 31 is 35 g / (1 + g)
    sigma = dict(QUIET, reference=0.002)
    currents = eq.trim_draws(1.0, ratios(), SHARES, sigma, 4000, 5)
    gain = currents[:, 0] / 4
    assert currents[:, 31] == pytest.approx(35 * gain, rel=1e-12)
    assert np.std(1 / gain - 1, ddof=1) == pytest.approx(0.002, rel=0.05)


def test_draws_repeat_with_their_seed():
    sigma = dict(QUIET, unit=0.003, half=0.002, quarter=0.0015)
    first = eq.trim_draws(1.0, ratios(), SHARES, sigma, 10, 11)
    assert eq.trim_draws(1.0, ratios(), SHARES, sigma, 10, 11) == pytest.approx(first, rel=1e-15)


def test_draws_refuse_an_odd_share_or_a_negative_sigma():
    with pytest.raises(ModelError):
        eq.trim_draws(1.0, ratios(), (0.3,) + SHARES[1:], QUIET, 5, 1)
    with pytest.raises(ModelError):
        eq.trim_draws(1.0, ratios(), SHARES, dict(QUIET, half=-0.001), 5, 1)


def test_agreement_ratio_either_way():
    assert bench.agreement_ratio(0.16, 0.15) == pytest.approx(1 / 15, rel=1e-9)
    assert bench.agreement_ratio(0.14, 0.15) == pytest.approx(1 / 15, rel=1e-9)
    with pytest.raises(ModelError):
        bench.agreement_ratio(0.16, 0.0)


# block runs

def trim_run(vin=1e-3, quarter=0.95, half=0.97, segment=1.0):
    """Two supply points of the trim array's run: unit residual 1e-4, gds/ID 0.2 /V."""
    reference, slope, residual = 10e-6, 0.2, 1e-4
    unit = reference / 4

    data = {"supply": np.array([1.62, 1.98]), "gc_zero": np.array([0.86, 0.86]),
            "gc_slope": np.array([0.861, 0.861])}
    for case, level in (("zero", vin), ("slope", vin + 1e-3)):
        data[f"vin_{case}"] = np.array([level, level])
        data[f"out_{case}"] = np.array([unit * (1 + residual + slope * level)] * 2)
    for case, share, ratio in (("quarter", 0.25, quarter), ("half", 0.5, half), ("segment", 1.0, segment)):
        source = share * ratio * unit * (1 + residual) * (1 + slope * vin)
        data[f"vin_{case}"] = np.array([vin, vin])
        data[f"out_{case}"] = np.array([unit * (1 + residual + slope * vin) + source] * 2)
    return data, np.array([reference, reference])


def test_trim_parameters_known_answer():
    data, reference = trim_run()
    found = bench.trim_parameters(data, reference)
    assert found["gds_per_id"] == pytest.approx([0.2, 0.2], rel=1e-9)
    assert found["residual"] == pytest.approx([1e-4, 1e-4], rel=1e-6)
    assert found["ratios"][0] == pytest.approx(ratios(quarter=0.95, half=0.97), rel=1e-9)
    assert found["gate_needed"] == pytest.approx([0.859, 0.859], rel=1e-9)


def test_trim_parameters_keep_the_order_of_the_stacks():
    data, reference = trim_run(quarter=0.97, half=0.95)
    assert bench.trim_parameters(data, reference)["ratios"][0][:2] == pytest.approx([0.97, 0.95], rel=1e-9)


def test_trim_servo_off_target_fails():
    data, reference = trim_run(vin=3e-3)
    with pytest.raises(blocks.BlockError, match="from target"):
        bench.trim_parameters(data, reference)


def test_trim_source_far_from_its_share_fails():
    data, reference = trim_run(quarter=0.3)
    with pytest.raises(blocks.BlockError, match="far from its share"):
        bench.trim_parameters(data, reference)


def test_trim_systematic_adds_the_loop_vds_error():
    data, reference = trim_run()
    trim = bench.trim_parameters(data, reference)
    currents, error = bench.trim_systematic(trim, {"vin": np.array([50e-6, 50e-6])}, 0)
    assert error == pytest.approx(1e-4 + 0.2 * 50e-6, rel=1e-6)
    assert currents[12] == pytest.approx(16 * (1 + error), rel=1e-9)


def test_trim_groups_from_the_netlist():
    groups = sizes.trim_groups((CASES / "trim_cells.spice").read_text())
    assert len(groups["units"]) == 14
    assert [device.name for device in groups["reference"]] == ["xref1", "xref2", "xref3", "xref4"]
    assert groups["trim_pair"] == pytest.approx(math.sqrt(2) * 5.856e-3 / 10, rel=1e-9)
    assert groups["units"][0].line.startswith("xunit_seg1 vd_seg1 vgn vss vss sky130_fd_pr__nfet_01v8 w=5 l=20")


def test_trim_sources_count_their_stacks():
    groups = sizes.trim_groups((CASES / "trim_cells.spice").read_text())
    found = blocks.trim_sources(groups["units"])
    assert found["vd_half"] == 2 and found["vd_quarter"] == 4 and found["vd_trim"] == 1
    assert sorted(found.values()) == [1] * 8 + [2, 4]


def test_trim_stack_that_does_not_reach_vss_fails():
    text = (CASES / "trim_cells.spice").read_text().replace("xunit_quarter_a quarter_1 vgn vss",
                                                            "xunit_quarter_a quarter_1 vgn floating")
    groups = sizes.trim_groups(text)
    with pytest.raises(blocks.BlockError, match="do not reach vss"):
        blocks.trim_sources(groups["units"])


def test_mismatch_header_turns_mismatch_on_with_a_fixed_seed():
    text = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=7 \n.temp -40\n"
    found = blocks.mismatch_header(text, seed=3)
    assert ".param MC_MM_SWITCH=1" in found and "MC_MM_SWITCH=0" not in found
    assert found.count(".option seed=") == 1 and found.startswith(".option seed=3\n")
    with pytest.raises(blocks.BlockError, match="MC_MM_SWITCH"):
        blocks.mismatch_header(".temp -40\n")


def test_mismatch_deck_gives_each_sample_its_own_instances(tmp_path):
    groups = sizes.trim_groups((CASES / "trim_cells.spice").read_text())
    deck, sources, probes = blocks.mismatch_deck(tmp_path / "header.spice", groups, 0.82, 0.3, count=3)
    lines = deck.splitlines()
    assert len([line for line in lines if line.startswith("xt") and line.endswith(" trim_units")]) == 3
    assert len([line for line in lines if line.startswith("xr") and line.endswith(" ref_units")]) == 3
    assert " m=" not in deck
    assert len(probes) == 3 * (len(sources) + 1)
    assert probes["vd_quarter_2"] == "i(vvd_quarter_2)"


# a made-up operating point in the layout of ngspice's ASCII raw file
RAW_POINT = """Title: model block run: trim units with mismatch
Date: -
Command: ngspice-45
Plotname: Operating Point
Flags: real
No. Variables: 4
No. Points: 1
Variables:
\t0\tv(vgn)\tvoltage
\t1\tv(vd_trim_1)\tvoltage
\t2\ti(vref_1)\tcurrent
\t3\ti(vvd_trim_1)\tcurrent
Values:
 0\t8.200000000000000e-01
\t3.000000000000000e-01
\t1.000000000000000e-05
\t2.500000000000000e-06
"""


def write_raw(folder, change=lambda text: text):
    path = folder / "trim_mismatch.raw"
    path.write_text(change(RAW_POINT))
    return path


def test_raw_point_known_answer(tmp_path):
    found = blocks.raw_point(write_raw(tmp_path), {"ref_1": "i(vref_1)", "vd_trim_1": "i(vvd_trim_1)"})
    assert found == {"ref_1": pytest.approx(1e-5, rel=1e-12), "vd_trim_1": pytest.approx(2.5e-6, rel=1e-12)}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("i(vvd_trim_1)", "i(vvd_trim_9)"), "holds no"),
    (lambda text: text.replace("2.500000000000000e-06", "2.5e-0x6"), "not a number"),
    (lambda text: text.replace("2.500000000000000e-06", "nan"), "nan"),
    (lambda text: text.replace("No. Points: 1", "No. Points: 2"), "expected one point"),
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "expected one point"),
    (lambda text: text.replace("Values:", "Valuez:"), "not an ASCII raw file"),
])
def test_garbled_raw_point_fails(tmp_path, change, message):
    path = write_raw(tmp_path, change)
    with pytest.raises(blocks.BlockError, match=message):
        blocks.raw_point(path, {"vd_trim_1": "i(vvd_trim_1)"})


def test_missing_raw_point_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no simulator output"):
        blocks.raw_point(tmp_path / "trim_mismatch.raw", {"vd_trim_1": "i(vvd_trim_1)"})


def mismatch_found(count=4):
    """Probe currents of a mismatch run whose sources spread by known relative amounts."""
    spreads = {1: 0.004, 2: 0.003, 4: 0.002}
    sources = {"vd_trim": 1, "vd_half": 2, "vd_quarter": 4, **{f"vd_seg{k}": 1 for k in range(1, 8)}}
    pattern = np.array([1, -1, 1, -1][:count])
    found = {}
    for drain, depth in sources.items():
        for sample in range(1, count + 1):
            found[f"{drain}_{sample}"] = 2.5e-6 / depth * (1 + spreads[depth] * pattern[sample - 1])
    for sample in range(1, count + 1):
        found[f"ref_{sample}"] = 10e-6 * (1 + 0.001 * pattern[sample - 1])
    return found, sources


def test_mismatch_sigmas_known_answer():
    found, sources = mismatch_found()
    sigma = bench.mismatch_sigmas(found, sources, 4)
    # four samples of +a and -a have a sample sigma of a sqrt(4 / 3)
    scale = math.sqrt(4 / 3)
    assert sigma["unit"] == pytest.approx(0.004 * scale, rel=1e-9)
    assert sigma["half"] == pytest.approx(0.003 * scale, rel=1e-9)
    assert sigma["quarter"] == pytest.approx(0.002 * scale, rel=1e-9)
    assert sigma["reference"] == pytest.approx(0.001 * scale, rel=1e-9)


def test_mismatch_run_without_a_quarter_fails():
    found, sources = mismatch_found()
    sources["vd_quarter"] = 1
    with pytest.raises(blocks.BlockError, match="trim_array holds 9 sources of 1 units, the model 8"):
        bench.mismatch_sigmas(found, sources, 4)


# the transistors' record

def test_trim_record_known_answer():
    found = runs_record.read_trim_record(CASES / "mc-trim.csv")
    dnl, inl = [0.12, 0.13, 0.11, 0.14], [0.2, 0.15, 0.25, 0.18]
    spread = found["three_sigma"]
    assert spread["dnl_lsb"] == pytest.approx(statistics.fmean(dnl) + 3 * statistics.stdev(dnl), rel=1e-12)
    assert spread["inl_lsb"] == pytest.approx(statistics.fmean(inl) + 3 * statistics.stdev(inl), rel=1e-12)
    assert len(found["samples"]) == 4 and found["nonmonotonic"] == 0
    assert found["source"] == "schematic"


def test_missing_trim_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="make mc-trim"):
        runs_record.read_trim_record(tmp_path / "mc-trim.csv")


@pytest.mark.parametrize("change, message", [
    (lambda text: "\n".join(text.splitlines()[:-1]) + "\n", "4 samples|3 samples"),
    (lambda text: text.replace("ss_cold,2,0.13", "ss_cold,2,0.1x3"), "not a number"),
    (lambda text: text.replace("ss_cold,2,0.13", "ss_cold,2,nan"), "nan"),
    (lambda text: text.replace("ss_cold,3,", "tt,3,"), "expected ss_cold"),
    (lambda text: text.replace("ss_cold,3,", "ss_cold,5,"), "expected ss_cold, sample 3"),
    (lambda text: text.replace("dnl_lsb,inl_lsb", "inl_lsb,dnl_lsb"), "columns"),
    (lambda text: text.replace("0.2,0", "0.2,0.5"), "whole count"),
    (lambda text: text.replace("--samples 4", "--samples 5"), "the command asked for 5"),
    (lambda text: text.replace("trim --corner ss_cold", "trim --corner tt"), "Command"),
    (lambda text: text.replace("dnl_lsb=0.16", "dnl_lsb=0.17"), "Three sigma"),
    (lambda text: text.replace("# Three sigma", "# Sigma"), "Three sigma"),
])
def test_garbled_trim_record_fails(tmp_path, change, message):
    path = tmp_path / "mc-trim.csv"
    path.write_text(change((CASES / "mc-trim.csv").read_text()))
    with pytest.raises(MeasurementError, match=message):
        runs_record.read_trim_record(path)


# the record runs

def trim_mismatch_project(tmp_path, monkeypatch, code=1, verdict_dnl=None):
    monkeypatch.setattr(runs_record, "ROOT", tmp_path)
    samples = [(0.12, 0.2, 0), (0.13, 0.15, 0), (0.11, 0.25, 0)]
    dnl = statistics.fmean(s[0] for s in samples) + 3 * statistics.stdev(s[0] for s in samples)
    inl = statistics.fmean(s[1] for s in samples) + 3 * statistics.stdev(s[1] for s in samples)
    commands = []

    def fake_run(command):
        commands.append(command)
        out = tmp_path / "build" / "mc-trim" / "spec"
        out.mkdir(parents=True, exist_ok=True)
        (out / "values.csv").write_text("row,where,value,unit,netlist\n"
                                        "mismatch_dnl_trim,\"ss_cold, 3sigma of 3 samples\",0.2,LSB,schematic\n")
        for index, (first, second, falling) in enumerate(samples, start=1):
            folder = out / "trim" / f"ss_cold_sample_{index}"
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.log").write_text("")
            (folder / "post.log").write_text(f"dnl_lsb = {first}\ninl_lsb = {second}\nnonmonotonic = {falling}\n")
            (folder / "cells.spice").write_text("")
        shown = dnl if verdict_dnl is None else verdict_dnl
        return code, (f"row mismatch_dnl_trim, met on the schematic: {shown:.7g} LSB (at most 0.5) at ss_cold, "
                      "3sigma of 3 samples; 2 values from 0.1 to 0.2\n"
                      f"row mismatch_inl_trim, met on the schematic: {inl:.7g} LSB (at most 1) at ss_cold, "
                      "3sigma of 3 samples\n"
                      "row mismatch_monotonic_trim, met on the schematic: 0 codes (at most 0) at ss_cold sample 1\n")

    monkeypatch.setattr(runs_record, "run", fake_run)
    return commands, dnl, inl


def test_trim_mismatch_record_reads_back_in_the_model(tmp_path, monkeypatch):
    commands, dnl, inl = trim_mismatch_project(tmp_path, monkeypatch)
    runs_record.record_trim_mismatch("signoff/alertbias.toml", "trim", "ss_cold", 3, "doc/results/mc-trim.md",
                                     "doc/results/mc-trim.csv")
    assert commands == [["signoff", "sim", "signoff/alertbias.toml", "trim", "--corner", "ss_cold", "--samples",
                         "3", "-j", "3", "--out", "build/mc-trim"]]
    found = runs_record.read_trim_record(tmp_path / "doc" / "results" / "mc-trim.csv")["three_sigma"]
    assert found["dnl_lsb"] == pytest.approx(dnl, rel=1e-12)
    assert found["inl_lsb"] == pytest.approx(inl, rel=1e-12)
    text = (tmp_path / "doc" / "results" / "mc-trim.md").read_text()
    assert f"| `dnl_lsb` | 0.12000 | 0.01000 | {dnl:.5f} | 0.11000 | 0.13000 |" in text
    assert "row mismatch_monotonic_trim, met" in text


def test_trim_mismatch_record_refuses_a_figure_that_is_not_signoff_s(tmp_path, monkeypatch):
    trim_mismatch_project(tmp_path, monkeypatch, verdict_dnl=0.3)
    with pytest.raises(MeasurementError, match="mismatch_dnl_trim row"):
        runs_record.record_trim_mismatch("signoff/alertbias.toml", "trim", "ss_cold", 3, "doc/results/mc-trim.md",
                                         "doc/results/mc-trim.csv")
    assert not (tmp_path / "doc").exists()


def test_trim_mismatch_record_needs_every_sample(tmp_path, monkeypatch):
    trim_mismatch_project(tmp_path, monkeypatch)
    with pytest.raises(MeasurementError, match="4 asked for"):
        runs_record.record_trim_mismatch("signoff/alertbias.toml", "trim", "ss_cold", 4, "doc/results/mc-trim.md",
                                         "doc/results/mc-trim.csv")


def test_trim_mismatch_run_that_could_not_be_made_fails(tmp_path, monkeypatch):
    trim_mismatch_project(tmp_path, monkeypatch, code=2)
    with pytest.raises(MeasurementError, match="exited with 2"):
        runs_record.record_trim_mismatch("signoff/alertbias.toml", "trim", "ss_cold", 3, "doc/results/mc-trim.md",
                                         "doc/results/mc-trim.csv")


def trim_bench_folder(tmp_path, text="dnl_lsb = 0.173028\ninl_lsb = 0.172936\n"):
    folder = tmp_path / "spec" / "trim" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("")
    (folder / "post.log").write_text(text)
    return folder


def test_trim_bench_figures_of_a_run_that_misses_its_rows(tmp_path):
    folder = trim_bench_folder(tmp_path)
    found = record.trim_figures(1, "row dnl_trim, missed on the schematic: 0.173028 LSB (at most 0.1) at tt\n", folder)
    assert found == {"tran_dnl_trim_lsb": pytest.approx(0.173028, rel=1e-12),
                     "tran_inl_trim_lsb": pytest.approx(0.172936, rel=1e-12)}


def test_trim_bench_that_gave_no_value_fails(tmp_path):
    folder = trim_bench_folder(tmp_path)
    with pytest.raises(MeasurementError, match="gave no value"):
        record.trim_figures(1, "row dnl_trim, not measured: 1 of 1 runs gave no value\n", folder)
    with pytest.raises(MeasurementError, match="exited with 2"):
        record.trim_figures(2, "", folder)


def test_trim_bench_without_inl_fails(tmp_path):
    folder = trim_bench_folder(tmp_path, "dnl_lsb = 0.173028\n")
    with pytest.raises(MeasurementError, match="inl_lsb"):
        record.trim_figures(1, "", folder)


def test_trim_section_sets_model_and_transistors_side_by_side():
    results = {corner: {"model_dnl_trim_lsb": 0.1, "tran_dnl_trim_lsb": 0.2, "model_inl_trim_lsb": 0.3,
                        "tran_inl_trim_lsb": 0.4} for corner in record.CORNERS}
    results["ss_cold"].update({"model_3sigma_dnl_trim_lsb": 0.157, "tran_3sigma_dnl_trim_lsb": 0.150,
                               "agree_dnl_trim_ratio": 0.0467, "model_3sigma_inl_trim_lsb": 0.259,
                               "tran_3sigma_inl_trim_lsb": 0.263, "agree_inl_trim_ratio": 0.0152,
                               "model_yield_trim_pct": 100.0})
    text = "\n".join(record.trim_lines(results, "schematic"))
    assert "| ff_hot | 0.10000 | 0.20000 | 0.30000 | 0.40000 |" in text
    assert "| 3-sigma DNL (LSB) | 0.15700 | 0.15000 | 0.047 |" in text


# model runs that signoff sim judges outside a row's own corners

OUTSIDE = ("row model_tracking, met on the schematic: 0.1187525 of bound (at most 1) at tt\n"
           "row model_trim_tracking, not measured: 1 of 1 runs gave no value: at tt, no line "
           "'agree_dnl_trim_ratio = number' was printed\n")


def test_row_outside_its_corners_is_excused():
    assert record.excused_rows(1, OUTSIDE, "tt", "at tt") == ["model_trim_tracking"]
    assert record.excused_rows(0, "", "tt", "at tt") == []


def test_row_inside_its_corners_stops_the_record():
    with pytest.raises(MeasurementError, match="row model_trim_tracking, not measured"):
        record.excused_rows(1, OUTSIDE.replace("at tt", "at ss_cold"), "ss_cold", "at ss_cold")


def test_missed_row_stops_the_record():
    text = OUTSIDE + "row model_tracking, missed on the schematic: 1.2 of bound (at most 1) at tt\n"
    with pytest.raises(MeasurementError, match="row model_tracking, missed"):
        record.excused_rows(1, text, "tt", "at tt")


def test_failed_run_without_rows_stops_the_record():
    with pytest.raises(MeasurementError, match="exited with 1 at tt, so"):
        record.excused_rows(1, "", "tt", "at tt")
    with pytest.raises(MeasurementError, match="exited with 2"):
        record.excused_rows(2, OUTSIDE, "tt", "at tt")
