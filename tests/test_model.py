import math
from pathlib import Path

import numpy as np
import pytest

from alertbias.measure import MeasurementError
from model import bench, blocks, record, sizes
from model import equations as eq
from model.equations import ModelError

CASES = Path(__file__).parent / "cases" / "model"
REF_COLUMNS = ["supply", "reference", "vgn", "vdn_ref", "vbp"]


# equations, one known answer each

def test_mirror_error():
    assert eq.mirror_error(0.2, 1e-3, 10e-12, 10e-6) == pytest.approx(2e-4 + 1e-6)
    assert eq.mirror_error(0.2, -1e-3, -10e-12, 10e-6) == pytest.approx(-2e-4 - 1e-6)
    with pytest.raises(ModelError):
        eq.mirror_error(0.2, 1e-3, 0, 0)


def test_vds_error_adds_shift_over_gain():
    assert eq.vds_error(10e-6, 30e-3, 100) == pytest.approx(310e-6)
    assert eq.vds_error(10e-6, -30e-3, 100) == pytest.approx(-290e-6)
    with pytest.raises(ModelError):
        eq.vds_error(0, 30e-3, -100)


def test_divided_pair_term():
    assert eq.divided_vds(50e-6, 5e-6, 8e-3, 1.0, 0.45) == pytest.approx(55e-6 + 4.4e-3)
    assert eq.divided_vds(50e-6, 0, 8e-3, 0.45, 0.45) == pytest.approx(50e-6)
    assert eq.divided_vds(50e-6, 0, 8e-3, 0.45, 1.0) == pytest.approx(50e-6 - 4.4e-3)


def test_sourced_error_multiplies_the_two_mirrors():
    assert eq.sourced_error(0.01, -0.02) == pytest.approx(-0.0102)
    assert eq.sourced_error(-0.02, 0.01) == pytest.approx(-0.0102)
    assert eq.sourced_error(0.0, 0.001) == pytest.approx(0.001)


def test_supply_spread_as_the_supply_bench():
    assert eq.supply_spread_pct([0.001, -0.001, 0.0]) == pytest.approx(0.2)
    assert eq.supply_spread_pct([0.0, 0.01]) == pytest.approx(100 * 0.01 / 1.005)
    with pytest.raises(ModelError):
        eq.supply_spread_pct([0.0])


def test_agreement_bound_is_a_tenth_of_the_largest_error():
    assert eq.agreement_bound_pp([-4e-5, 1e-5, 3e-5]) == pytest.approx(4e-4, rel=1e-9)
    assert eq.agreement_bound_pp([3e-5, 1e-5, -4e-5]) == pytest.approx(4e-4, rel=1e-9)
    assert eq.agreement_bound_pp([4e-5, -3e-5]) == pytest.approx(4e-4, rel=1e-9)
    assert eq.agreement_bound_pp([-3e-5, 4e-5]) == pytest.approx(4e-4, rel=1e-9)


def test_agreement_bound_has_a_floor():
    assert eq.agreement_bound_pp([1e-6, -1.5e-5]) == pytest.approx(2e-4, rel=1e-9)
    assert eq.agreement_bound_pp([0.0, 0.0]) == pytest.approx(2e-4, rel=1e-9)
    assert eq.agreement_bound_pp([2.1e-5]) == pytest.approx(2.1e-4, rel=1e-9)


@pytest.mark.parametrize("errors", [[], [[]], ["a", "b"], [1e-5, float("nan")], [1e-5, float("inf")],
                                    [[1e-5, 2e-5], [3e-5, 4e-5]], None])
def test_agreement_bound_of_a_bad_sweep_fails(errors):
    with pytest.raises(ModelError):
        eq.agreement_bound_pp(errors)


def test_threshold_sigma_of_a_group():
    assert eq.threshold_sigma("sky130_fd_pr__nfet_01v8", 400) == pytest.approx(0.1678e-3)
    assert eq.threshold_sigma("sky130_fd_pr__pfet_01v8_lvt", 420) == pytest.approx(0.5314e-3, rel=1e-3)
    with pytest.raises(ModelError):
        eq.threshold_sigma("sky130_fd_pr__nfet_g5v0d10v5", 100)


def test_sigma_sums():
    assert eq.quadrature(3, 4) == pytest.approx(5)
    assert eq.amplifier_offset_sigma(3e-3, 2e-3, 2) == pytest.approx(5e-3)
    assert eq.amplifier_offset_sigma(3e-3, 2e-3, 0) == pytest.approx(3e-3)


def test_noise_sums():
    assert eq.sourced_noise(50e-6, 60e-9, 4e-12, 0.6, 4e-12) == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert eq.sourced_noise(50e-6, 60e-9, 4e-12, 0.3, 4e-12) == pytest.approx(4.272e-12, rel=1e-3, abs=0)
    assert eq.sourced_noise(50e-6, 60e-9, 4e-12, 0.6, 0.0) == pytest.approx(3e-12, rel=1e-9, abs=0)
    assert eq.sunk_noise(1.0, 3.0, 4.0, 2.0, 6.0) == pytest.approx(13.0, rel=1e-9, abs=0)


def test_noise_band():
    assert eq.band_rms(2e-12) == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert eq.band_rms(2e-12, 4e6) == pytest.approx(4e-9, rel=1e-9, abs=0)
    with pytest.raises(ModelError):
        eq.band_rms(2e-12, 0)


def test_yield_of_one_output_at_three_sigma():
    assert eq.budget_yield([-1.5], [1.5], [0.5], [[]]) == pytest.approx(0.99730, abs=1e-5)


def test_yield_with_a_shared_term_adds_in_quadrature():
    assert eq.budget_yield([-1.5], [1.5], [0.3], [[0.4]]) == pytest.approx(0.99730, abs=1e-5)


def test_yield_window_follows_the_systematic_error():
    # a systematic +0.5% leaves the random error between -2% and 1%, at 4 and 2 sigma
    assert eq.budget_yield([-2.0], [1.0], [0.5], [[]]) == pytest.approx(0.977218, abs=1e-6)
    assert eq.budget_yield([-1.0], [2.0], [0.5], [[]]) == pytest.approx(0.977218, abs=1e-6)


def test_yield_of_correlated_and_independent_outputs():
    # two outputs of 0.5% each: a shared term lifts the yield from the product towards one output's
    independent = eq.budget_yield([-1.5] * 2, [1.5] * 2, [0.5, 0.5], [[], []])
    correlated = eq.budget_yield([-1.5] * 2, [1.5] * 2, [0.3, 0.3], [[0.4], [0.4]])
    opposed = eq.budget_yield([-1.5] * 2, [1.5] * 2, [0.3, 0.3], [[0.4], [-0.4]])
    assert independent == pytest.approx(0.99730 ** 2, abs=1e-5)
    assert independent + 1e-4 < correlated < 0.99730
    assert opposed == pytest.approx(correlated, abs=1e-9)
    assert eq.budget_fail([-1.5], [1.5], [0.5], [[]]) == pytest.approx(0.00270, abs=1e-5)


def test_yield_that_does_not_settle_fails():
    with pytest.raises(ModelError, match="settle"):
        eq.budget_fail([-1.5] * 2, [1.5] * 2, [0.0, 0.0], [[0.5], [0.5]])


def test_yield_far_outside_its_window_is_zero():
    assert eq.budget_yield([4.3], [7.3], [0.3], [[0.1]]) == 0.0


def test_yield_of_an_empty_window_is_zero():
    assert eq.budget_yield([1.0], [-1.0], [0.5], [[]]) == 0.0


# loop and unit parameters from block runs

def loop_run(railed=False):
    """Two supply points of a loop block's run, with gain 100, offset 11 uV and a shift of -30 mV."""
    data = {
        "vin_c": np.array([-289e-6, -0.3]),
        "ga_up": np.array([0.725, 0.001]), "ga_down": np.array([0.705, 0.001]),
        "vin_up": np.array([-290e-6, -0.3]), "vin_down": np.array([-90e-6, -0.3]),
        "vin_bal": np.array([10e-6, -0.3]), "ga_bal": np.array([0.7001, 0.001]),
        "diode_bal": np.array([0.70, 0.70]), "gc_c": np.array([0.73, 0.001]),
        "vin_zero": np.array([1e-6, 1e-6]), "err_zero": np.array([1e-7, 1e-7]),
        "vin_slope": np.array([1.001e-3, 1.001e-3]), "err_slope": np.array([1e-7 + 0.2e-3] * 2),
        "vin_gate": np.array([2e-6, 2e-6]), "err_gate": np.array([6.5e-4 + 0.2e-6] * 2),
        "vin_inject": np.array([-239e-6, -0.3]), "tail_c": np.array([5e-6, 5e-6]),
        "tail_tail": np.array([4.9e-6, 4.9e-6]), "diode_c": np.array([0.70, 0.70]),
        "diode_tail": np.array([0.69875, 0.69875]), "err_c": np.array([-5.8e-5, -0.06]),
    }
    if not railed:
        for name, value in data.items():
            data[name] = np.array([value[0], value[0]])
    data["supply"] = np.array([1.62, 1.98])
    return data


def test_loop_parameters_known_answer():
    found = bench.loop_parameters("up_feed", loop_run(), +1)
    assert found["gain"] == pytest.approx([100, 100])
    assert found["offset"] == pytest.approx([11e-6, 11e-6])
    assert found["shift"] == pytest.approx([-30e-3, -30e-3])
    assert found["vds"] == pytest.approx([-289e-6, -289e-6])
    assert found["gds_per_id"] == pytest.approx([0.2, 0.2])
    assert found["residual"] == pytest.approx([-1e-7, -1e-7], rel=1e-6, abs=0)
    assert found["gm_per_id"] == pytest.approx([6.5, 6.5])
    # 1 nA moves the input by 50 uV, and half of 0.1 uA moves the diode by 1.25 mV
    assert found["load_to_pair"] == pytest.approx([2.0, 2.0])


def test_pmos_copy_turns_the_signs():
    found = bench.loop_parameters("up_core", loop_run(), -1)
    assert found["vds"] == pytest.approx([289e-6, 289e-6])
    assert found["gds_per_id"] == pytest.approx([-0.2, -0.2])
    assert found["gm_per_id"] == pytest.approx([-6.5, -6.5])


def test_loop_with_no_gain_stops_the_bench():
    with pytest.raises(blocks.BlockError, match=r"cannot read up_feed: no loop gain at 1 of 2 supply points \(1\.98 V\)"):
        bench.loop_parameters("up_feed", loop_run(railed=True), +1)


def test_loop_with_no_gain_at_the_first_point_names_it():
    data = {name: value[::-1].copy() for name, value in loop_run(railed=True).items()}
    data["supply"] = np.array([1.62, 1.98])
    with pytest.raises(blocks.BlockError, match=r"cannot read up_core: no loop gain at 1 of 2 supply points \(1\.62 V\)"):
        bench.loop_parameters("up_core", data, -1)


def test_unreadable_points_are_joined_into_ranges():
    supply = np.round(np.arange(37) * 0.01 + 1.62, 6)
    bad = np.zeros(37, dtype=bool)
    bad[[0, 1, 2, 10, 34, 35, 36]] = True
    assert bench.point_ranges(supply, bad) == "1.62 V to 1.64 V, 1.72 V, 1.96 V to 1.98 V"
    assert bench.point_ranges(supply, np.ones(37, dtype=bool)) == "1.62 V to 1.98 V"


def test_loop_far_from_its_balance_point_stops_the_bench():
    data = loop_run()
    data["ga_bal"] = np.array([0.7001, 0.7021])
    with pytest.raises(blocks.BlockError, match=r"cannot read up_feed: the amplifier output far from its balance point .*\(1\.98 V\)"):
        bench.loop_parameters("up_feed", data, +1)


def test_loop_servo_that_misses_its_target_fails():
    data = loop_run()
    data["vin_zero"] = np.array([3e-3, 3e-3])
    with pytest.raises(blocks.BlockError, match="zero servo"):
        bench.loop_parameters("up_feed", data, +1)
    data = loop_run()
    data["vin_slope"] = data["vin_zero"]
    with pytest.raises(blocks.BlockError, match="drain step"):
        bench.loop_parameters("up_feed", data, +1)


def down_run(gain=100.0):
    return {
        "supply": np.array([1.8]),
        "vin_op": np.array([-50e-6]), "ga_op": np.array([0.780]),
        "ga_up": np.array([0.7850]), "ga_down": np.array([0.7650]),
        "vin_up": np.array([-60e-6]), "vin_down": np.array([-60e-6 + 0.02 / gain]),
        "vin_bal": np.array([0.0]), "ga_bal": np.array([0.775]), "diode_bal": np.array([0.775]),
        "vin_inject": np.array([0.0]), "tail_op": np.array([5e-6]), "tail_tail": np.array([4.9e-6]),
        "diode_op": np.array([0.775]), "diode_tail": np.array([0.77375]),
    }


def test_down_loop_known_answer():
    found = bench.down_parameters(down_run(), np.array([0.780]))
    assert found["gain"] == pytest.approx([100])
    assert found["shift"] == pytest.approx([-5e-3])
    assert found["vin"] == pytest.approx([-50e-6])


def test_down_loop_without_gain_fails():
    with pytest.raises(blocks.BlockError, match=r"cannot read dn_loop: no loop gain at 1 of 1 supply points \(1\.80 V\)"):
        bench.down_parameters(down_run(gain=0.5), np.array([0.780]))


def test_down_loop_short_of_the_array_gate_fails():
    with pytest.raises(blocks.BlockError, match="cannot read dn_loop: the amplifier short of the gate"):
        bench.down_parameters(down_run(), np.array([0.790]))


def test_array_parameters_known_answer():
    data = {"supply": np.array([1.8]), "gc_zero": np.array([0.777]), "gc_slope": np.array([0.778]),
            "vin_zero": np.array([-20e-6]), "vin_slope": np.array([980e-6]),
            "vin_gate": np.array([-20e-6]), "vin_raised": np.array([-20e-6])}
    for suffix, output in (("", "dn"), ("_5u", "5u"), ("_2u5", "2u5")):
        data[f"vin{suffix}_zero"] = np.array([-20e-6])
        data[f"vin{suffix}_slope"] = np.array([980e-6])
        data[f"vin{suffix}_gate"] = np.array([-20e-6])
        data[f"vin{suffix}_raised"] = np.array([-20e-6 + (4.4e-3 if output != "dn" else 0)])
        data[f"err_{output}_zero"] = np.array([-4e-6 - 1e-7])
        data[f"err_{output}_slope"] = np.array([196e-6 - 1e-7])
        data[f"err_{output}_gate"] = np.array([(1 + data[f"err_{output}_zero"][0]) * (1 + 6.5e-4) - 1])
    found = bench.array_parameters(data)
    assert found["dn"]["gds_per_id"] == pytest.approx([0.2])
    assert found["5u"]["residual"] == pytest.approx([-1e-7], rel=1e-6, abs=0)
    assert found["2u5"]["gm_per_id"] == pytest.approx([6.5])
    assert found["5u"]["vgs_slope"] == pytest.approx([4.4e-3 / blocks.OUTPUT_STEP])
    assert list(found["dn"]["vgs_slope"]) == [0.0]
    assert found["gate_needed"] == pytest.approx([0.77702])


def test_worst_difference_in_both_orders():
    model = np.array([0.001, 0.002, -0.004])
    transistor = np.array([0.0, 0.005, -0.004])
    assert bench.largest_difference(model, transistor) == pytest.approx(0.3)
    assert bench.largest_difference(transistor, model) == pytest.approx(0.3)
    assert bench.largest_difference(model[::-1], transistor[::-1]) == pytest.approx(0.3)
    with pytest.raises(ModelError):
        bench.largest_difference(model, transistor[:2])


def test_corner_index_needs_a_sweep_point():
    supply = np.round(np.arange(37) * 0.01 + 1.62, 6)
    assert bench.corner_index(supply, 1.8) == 18
    with pytest.raises(ModelError):
        bench.corner_index(supply, 1.805)


# device groups of the netlist

def test_matched_groups_from_the_netlist():
    sigma = sizes.matched_groups((CASES / "cells.spice").read_text())
    nmos_unit = 3.356e-3 / math.sqrt(100)
    assert sigma["ref"] == pytest.approx(nmos_unit / 2)
    assert sigma["5u"] == pytest.approx(nmos_unit / math.sqrt(2))
    assert sigma["2u5"] == pytest.approx(nmos_unit)
    assert sigma["pref"] == pytest.approx(10.89e-3 / math.sqrt(4 * 420))
    assert sigma["pmir"] == pytest.approx(sigma["pref"])
    assert sigma["feed_pair"] == pytest.approx(math.sqrt(2) * 10.89e-3 / math.sqrt(200))
    # each half of the drawn load is two fingers of W=20 L=8
    assert sigma["up_load"] == pytest.approx(math.sqrt(2) * 10.89e-3 / math.sqrt(320))


def test_netlist_without_a_block_fails():
    text = (CASES / "cells.spice").read_text().replace(".subckt dn_loop", ".subckt other_loop")
    with pytest.raises(ModelError, match="dn_loop"):
        sizes.matched_groups(text)


def test_netlist_with_a_garbled_size_fails():
    text = (CASES / "cells.spice").read_text().replace("xunit_2u5 vd_2u5 vgn vss vss sky130_fd_pr__nfet_01v8 w=5",
                                                       "xunit_2u5 vd_2u5 vgn vss vss sky130_fd_pr__nfet_01v8 w=five")
    with pytest.raises(ModelError, match="xunit_2u5"):
        sizes.matched_groups(text)


# block run logs and tables

def test_block_log_known_answer():
    found = blocks.scalars((CASES / "core_tt.log").read_text(), ["core_op_vin", "core_noise", "core_transfer"],
                           "core_tt.log")
    assert found == {"core_op_vin": 5.35819e-06, "core_noise": 1.30767e-12, "core_transfer": 0.989057}


def test_block_log_with_a_missing_value_fails():
    with pytest.raises(MeasurementError, match="core_transfer"):
        blocks.scalars((CASES / "core_missing.log").read_text(), ["core_noise", "core_transfer"], "log")


def test_block_log_with_a_garbled_line_fails():
    with pytest.raises(MeasurementError, match="core_transfer"):
        blocks.scalars((CASES / "core_garbled.log").read_text(), ["core_noise"], "log")


def test_simulator_error_fails_the_run():
    with pytest.raises(blocks.BlockError, match="no such vector"):
        blocks.check_log((CASES / "failed.log").read_text(), "core")
    blocks.check_log((CASES / "core_tt.log").read_text(), "core")


def test_sweep_table_known_answer():
    table = blocks.sweep(CASES / "ref_tt.txt", REF_COLUMNS)
    assert len(table["supply"]) == 37
    assert table["supply"][18] == pytest.approx(1.8)
    assert table["vgn"][0] == pytest.approx(0.8200471231177826)
    assert table["reference"][36] == pytest.approx(1.00579841e-05, rel=1e-8, abs=0)


@pytest.mark.parametrize("case", ["ref_garbled.txt", "ref_nan.txt", "ref_short.txt"])
def test_bad_sweep_table_fails(case):
    with pytest.raises(MeasurementError):
        blocks.sweep(CASES / case, REF_COLUMNS)


def test_sweep_table_without_a_column_fails():
    with pytest.raises(MeasurementError, match="vgp"):
        blocks.sweep(CASES / "ref_tt.txt", REF_COLUMNS + ["vgp"])


def test_table_source_needs_finite_values():
    supply = np.array([1.62, 1.63])
    text = "\n".join(blocks.table("vgn", "vgn", supply, np.array([0.82, 0.83])))
    assert text.startswith("bvgn vgn 0 v = pwl(v(vdd),") and text.endswith("8.300000000000000e-01)")
    with pytest.raises(blocks.BlockError):
        blocks.table("vgn", "vgn", supply, np.array([0.82, np.nan]))
    with pytest.raises(blocks.BlockError):
        blocks.table("vgn", "vgn", supply, np.array([0.82]))


# records

def test_sweep_written_and_read_back(tmp_path):
    supply = np.array([1.62, 1.63])
    transistor = {output: np.array([1e-5, 2e-5]) for output in bench.OUTPUTS}
    model = {output: np.array([1.5e-5, -2e-5]) for output in bench.OUTPUTS}
    bench.write_sweep(tmp_path / "sweep.csv", supply, transistor, model)
    rows = record.read_sweep(tmp_path)
    assert rows[0] == (1.62, "up", pytest.approx(0.001), pytest.approx(0.0015))
    assert rows[-1] == (1.63, "2u5", pytest.approx(0.002), pytest.approx(-0.002))
    assert len(rows) == 8


def test_sweep_of_the_bench_reads(tmp_path):
    (tmp_path / "sweep.csv").write_text((CASES / "sweep_tt.csv").read_text())
    rows = record.read_sweep(tmp_path)
    assert len(rows) == 37 * 4
    assert rows[0] == (1.62, "up", pytest.approx(-0.0063553554), pytest.approx(-0.0062532975))


def drop_last_row(text):
    return "\n".join(text.splitlines()[:-1]) + "\n"


@pytest.mark.parametrize("change", [drop_last_row,
                                    lambda text: text.replace(",up,", ",upper,", 1),
                                    lambda text: text.replace("-0.0063553554", "nan", 1),
                                    lambda text: text.replace("-0.0063553554", "-0.0063.5", 1),
                                    lambda text: text.replace("vdd_v,", "supply_v,", 1)])
def test_bad_sweep_fails(tmp_path, change):
    (tmp_path / "sweep.csv").write_text(change((CASES / "sweep_tt.csv").read_text()))
    with pytest.raises(MeasurementError):
        record.read_sweep(tmp_path)


def test_figures_of_the_bench(tmp_path):
    (tmp_path / "command.log").write_text((CASES / "command_tt.log").read_text())
    found = record.read_figures(tmp_path)
    assert found["agree_up_pp"] == pytest.approx(0.0001020579)
    assert found["agree_up_bound_pp"] == pytest.approx(0.00063553554)
    assert found["agree_up_ratio"] == pytest.approx(found["agree_up_pp"] / found["agree_up_bound_pp"], rel=1e-7)
    assert found["model_noise_up_pa"] == pytest.approx(2.5065475)


def test_figures_without_agreement_fail(tmp_path):
    text = "\n".join(line for line in (CASES / "command_tt.log").read_text().splitlines()
                     if not line.startswith("agree_up_pp"))
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasurementError, match="agree_up_pp"):
        record.read_figures(tmp_path)


def test_catalogue_names_every_figure_and_refuses_others():
    from model import catalogue
    order, label, unit, table = catalogue.describe("model_err_2u5_pct")
    assert (label, unit, table) == ("Systematic error of iout_2u5", "%", "prediction")
    assert catalogue.describe("model_vds_dn_uv")[1:] == ("VDS error of the down loop's mirror", "uV", "parameter")
    assert catalogue.describe("model_err_up_pct")[0] < catalogue.describe("model_err_dn_pct")[0]
    with pytest.raises(catalogue.UnknownFigure):
        catalogue.describe("model_err_up_1v_pct")


# the narrowed feed load

def narrow_pair(model_move=-0.002, tran_move=-0.0021, ratio=0.3):
    base = {"model_err_up_pct": -0.0036, "tran_err_up_pct": -0.0036, "agree_up_pp": 5e-5,
            "agree_up_bound_pp": 4e-4, "agree_up_ratio": 0.125}
    patched = {"model_err_up_pct": -0.0036 + model_move, "tran_err_up_pct": -0.0036 + tran_move,
               "agree_up_pp": 1.8e-4, "agree_up_bound_pp": 6e-4, "agree_up_ratio": ratio}
    return base, patched


def test_narrow_verdict_known_answer():
    verdict = record.narrow_verdict(*narrow_pair())
    assert (verdict["model_moved"], verdict["tran_moved"], verdict["agrees"]) == (True, True, True)
    assert verdict["model_move_pp"] == pytest.approx(0.002, rel=1e-9, abs=0)
    assert verdict["tran_move_pp"] == pytest.approx(0.0021, rel=1e-9, abs=0)
    assert verdict["bound_pp"] == pytest.approx(6e-4, rel=1e-9, abs=0)


def test_narrow_verdict_takes_the_move_either_way():
    verdict = record.narrow_verdict(*narrow_pair(model_move=0.002, tran_move=0.0021))
    assert (verdict["model_moved"], verdict["tran_moved"]) == (True, True)
    base, patched = narrow_pair()
    verdict = record.narrow_verdict(patched, base)
    assert verdict["bound_pp"] == pytest.approx(4e-4, rel=1e-9, abs=0)
    assert verdict["agrees"]


def test_narrow_verdict_sees_a_model_that_stays():
    verdict = record.narrow_verdict(*narrow_pair(model_move=-0.0005))
    assert (verdict["model_moved"], verdict["tran_moved"]) == (False, True)
    verdict = record.narrow_verdict(*narrow_pair(tran_move=0.0005))
    assert (verdict["model_moved"], verdict["tran_moved"]) == (True, False)


def test_narrow_section_records_a_miss():
    lines = record.narrow_lines(*narrow_pair(ratio=2.5), record.narrow_command())
    text = "\n".join(lines)
    assert "misses the patched transistors by 2.5 times the bound" in text
    assert "Both moved by more than the bound." in text
    assert "| agree_up_ratio | Model against transistors, iout_up error, over its bound | of bound | 0.125 | 2.5 |" in text
    assert "`signoff sim signoff/alertbias.toml model --corner tt --samples 0 -j 2 --out build/model/narrow`" in text


def test_narrow_section_records_an_agreement_and_a_still_model():
    text = "\n".join(record.narrow_lines(*narrow_pair(model_move=-1e-4), record.narrow_command()))
    assert "agrees with the patched transistors within the bound (0.3 of it)" in text
    assert "The move of the model is within the bound, so the slip does not test the model." in text
    assert "| model_err_up_pct | Systematic error of iout_up | % | -0.0036 | -0.0037 |" in text


def test_narrow_verdict_needs_every_figure():
    base, patched = narrow_pair()
    del patched["agree_up_ratio"]
    with pytest.raises(MeasurementError, match="patched run gives no agree_up_ratio"):
        record.narrow_verdict(base, patched)
    base, patched = narrow_pair()
    del base["tran_err_up_pct"]
    with pytest.raises(MeasurementError, match="unpatched run gives no tran_err_up_pct"):
        record.narrow_verdict(base, patched)
    base, patched = narrow_pair()
    patched["agree_up_bound_pp"] = 0.0
    with pytest.raises(MeasurementError, match="bound"):
        record.narrow_verdict(base, patched)


def test_narrow_section_from_the_bench_logs(tmp_path):
    for name in ("command_tt.log", "command_narrow_tt.log"):
        (tmp_path / name[:-4]).mkdir()
        (tmp_path / name[:-4] / "command.log").write_text((CASES / name).read_text())
    base = record.read_figures(tmp_path / "command_tt")
    patched = record.read_figures(tmp_path / "command_narrow_tt")
    text = "\n".join(record.narrow_lines(base, patched, record.narrow_command()))
    assert "| tran_err_up_pct | Systematic error of iout_up, transistors in the same bench | % | -0.0051746 | -0.0016551 |" in text
    assert "| agree_up_bound_pp |" in text and "| 0.00063554 | 0.00020244 |" in text
    assert "The model's iout_up error moved by 0.00347 pp and the transistors' by 0.00352 pp" in text
    assert "within the bound (0.119 of it)" in text


def test_narrow_log_without_its_bound_fails(tmp_path):
    text = "\n".join(line for line in (CASES / "command_narrow_tt.log").read_text().splitlines()
                     if not line.startswith("agree_up_bound_pp"))
    (tmp_path / "command.log").write_text(text)
    with pytest.raises(MeasurementError, match="agree_up_bound_pp"):
        record.read_figures(tmp_path)


def small_project(root):
    """A project with the feed netlist, the narrowing patch and a drawn GDS."""
    for path in ("cir/up_feed.sp", record.NARROW_PATCH):
        (root / path).parent.mkdir(parents=True, exist_ok=True)
        (root / path).write_text((record.ROOT / path).read_text())
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "gds" / "up_core.gds").write_bytes(b"gds")
    (root / "build" / "other").mkdir()


def bench_stand_in(log):
    """A command that checks the copy and leaves a command log where the model bench would."""
    folder = f"{record.NARROW_OUT}/spec/model/tt"
    return ["sh", "-c", f"grep -q 'w=5.6 l=10 ad=1.624' cir/up_feed.sp && test -f build/gds/up_core.gds && "
                        f"test ! -e build/other && mkdir -p {folder} && cp {log} {folder}/command.log"]


def test_patched_run_reads_the_copy(tmp_path, monkeypatch):
    small_project(tmp_path / "root")
    monkeypatch.setattr(record, "ROOT", tmp_path / "root")
    (tmp_path / "work").mkdir()
    found = record.run_patched(record.NARROW_PATCH, tmp_path / "work",
                               bench_stand_in(CASES / "command_narrow_tt.log"))
    assert found["agree_up_ratio"] == pytest.approx(0.11946543, rel=1e-9, abs=0)
    assert "w=7 l=10" in (tmp_path / "root" / "cir" / "up_feed.sp").read_text()


def test_patched_run_that_fails_stops_the_record(tmp_path, monkeypatch):
    small_project(tmp_path / "root")
    monkeypatch.setattr(record, "ROOT", tmp_path / "root")
    (tmp_path / "work").mkdir()
    with pytest.raises(MeasurementError, match="exited with 1"):
        record.run_patched(record.NARROW_PATCH, tmp_path / "work", ["sh", "-c", "exit 1"])


def test_patch_that_does_not_apply_stops_the_record(tmp_path, monkeypatch):
    small_project(tmp_path / "root")
    (tmp_path / "root" / "cir" / "up_feed.sp").write_text("* alertbias up feed\n")
    monkeypatch.setattr(record, "ROOT", tmp_path / "root")
    (tmp_path / "work").mkdir()
    with pytest.raises(MeasurementError, match="does not apply"):
        record.run_patched(record.NARROW_PATCH, tmp_path / "work", ["true"])
