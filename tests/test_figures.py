from pathlib import Path

import pytest

from alertbias import figures, typical
from alertbias.measure import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_parse_known_answer():
    text = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "err_up_pct = 0.00234944\n  dev_up_pct = -2.5e-3\nNo. of Data Rows : 1\n")
    assert figures.parse(text) == {"err_up_pct": 0.00234944, "dev_up_pct": -0.0025}


def test_run_log_of_the_dc_bench():
    found = figures.read_run(CASES / "run_dc_tt")
    assert found["iref_ua"] == pytest.approx(10.0489)
    assert found["dev_up_pct"] == pytest.approx(-0.00234944)
    assert found["dev_2u5_pct"] == pytest.approx(0.000874359)
    assert len(found) == 12


def test_post_log_joins_the_run_log():
    found = figures.read_run(CASES / "run_wake_tt")
    assert found == {"t_start_us": 5.0005, "t_settle_us": 1.4773}


@pytest.mark.parametrize("line", ["err_dn_pct = $&err_dn", "err_dn_pct = nan", "err_dn_pct = 1.2.3",
                                  "err_dn_pct = ", "err_dn_pct = 0.1 %"])
def test_garbled_line_fails(line):
    with pytest.raises(MeasurementError):
        figures.parse(f"iref_ua = 10.0\n{line}\n")


def test_garbled_case_fails():
    with pytest.raises(MeasurementError, match="err_dn_pct"):
        figures.parse((CASES / "dc_garbled.log").read_text())


def test_figure_printed_twice_fails():
    with pytest.raises(MeasurementError, match="twice"):
        figures.parse("idd_ua = 37.8\nidd_ua = 37.9\n")


def test_missing_figure_fails():
    found = figures.parse("iref_ua = 10.0\n")
    with pytest.raises(MeasurementError, match="idd_ua"):
        figures.require(found, ["iref_ua", "idd_ua"], "dc")


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no run log"):
        figures.read_run(tmp_path)


def test_samples_in_numeric_order(tmp_path):
    for name in ("ss_cold_sample_10", "ss_cold_sample_9", "ss_cold_sample_1", "ss_cold", "tt_sample_2"):
        (tmp_path / "spec" / "dc" / name).mkdir(parents=True)
    found = figures.sample_runs(tmp_path, "dc", "ss_cold")
    assert [path.name for path in found] == ["ss_cold_sample_1", "ss_cold_sample_9", "ss_cold_sample_10"]


def test_values_without_rows_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasurementError):
        figures.read_values(tmp_path)


def test_sources_of_values():
    rows = [{"netlist": "schematic"}, {"netlist": "extracted"}, {"netlist": "schematic"}]
    assert figures.sources(rows) == "extracted, schematic"
    with pytest.raises(MeasurementError):
        figures.sources([{"netlist": ""}])


def test_sources_leave_out_a_command_bench():
    rows = [{"netlist": "configured"}, {"netlist": "schematic"}]
    assert figures.sources(rows) == "schematic"
    with pytest.raises(MeasurementError, match="name no netlist"):
        figures.sources([{"netlist": "configured"}])


def test_typical_table_currents():
    dc = {"iref_ua": 10.0, "idd_ua": 37.8, "dev_up_pct": -0.1, "dev_dn_pct": 0.2,
          "dev_5u_pct": 0.0, "dev_2u5_pct": 0.4}
    lines = typical.table(dc, {"t_settle_us": 1.5}, "schematic")
    assert lines[2].split()[2:] == ["9.9900", "-0.1000"]
    assert lines[3].split()[2:] == ["10.0200", "+0.2000"]
    assert lines[4].split()[2] == "5.0000"
    assert lines[5].split()[2] == "2.5100"
    assert "1.500 us" in lines[-1]


def test_extracted_cells_over_every_run():
    assert figures.extracted_cells(CASES / "cells_extracted") == ["div_array", "up_core"]
    assert figures.extracted_cells(CASES / "cells_schematic") == []


def test_extracted_cells_need_a_run(tmp_path):
    with pytest.raises(MeasurementError):
        figures.extracted_cells(tmp_path)


def test_source_names_the_extracted_blocks():
    rows = [{"netlist": "schematic"}, {"netlist": "schematic"}]
    assert figures.sources(rows) == "schematic"
    assert figures.sources(rows, ["up_core"]) == "schematic, with up_core from its extracted layout"
    with pytest.raises(MeasurementError):
        figures.sources([{"netlist": ""}], ["up_core"])
