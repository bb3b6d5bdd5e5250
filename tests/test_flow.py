import re
from pathlib import Path

import pytest

from alertbias import flow, gates

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# detailed-route DRC

def test_route_violations_take_the_last_count():
    assert flow.read_route_violations(case("route_clean.log"), case("route_clean_drc.rpt")) == 0


def test_route_violations_of_a_dirty_route():
    assert flow.read_route_violations(case("route_three.log"), case("route_three_drc.rpt")) == 3


def test_route_count_and_report_must_agree():
    with pytest.raises(flow.FlowError, match="lists 3"):
        flow.read_route_violations(case("route_clean.log"), case("route_three_drc.rpt"))
    with pytest.raises(flow.FlowError, match="lists 0"):
        flow.read_route_violations(case("route_three.log"), case("route_clean_drc.rpt"))


def test_route_log_without_a_count_is_refused():
    with pytest.raises(flow.FlowError, match="DRT-0199"):
        flow.read_route_violations(case("route_no_count.log"), "")


# antenna check

def test_antenna_violations_count_the_pins():
    assert flow.read_antenna_violations(case("layout.log")) == 3


def test_antenna_check_missing_is_refused():
    with pytest.raises(flow.FlowError, match="antenna"):
        flow.read_antenna_violations(case("layout_no_antenna.log"))


def test_antenna_counts_that_disagree_are_refused():
    text = "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 4 pin violations.\n"
    with pytest.raises(flow.FlowError, match="0 nets but 4 pins"):
        flow.read_antenna_violations(text)


def test_antenna_check_printed_twice_is_refused():
    with pytest.raises(flow.FlowError):
        flow.read_antenna_violations(case("layout.log") * 2)


# figure lines

def test_layout_figures():
    figures = flow.read_figures(case("layout.log"), flow.LAYOUT_FIGURES, "layout.log")
    assert figures["cells"] == 80
    assert figures["instances"] == 173
    assert figures["unrouted_nets"] == 2
    assert figures["area_um2"] == pytest.approx(1009.7184, rel=1e-6)
    assert figures["die_width_um"] == pytest.approx(42.425, rel=1e-6)


def test_missing_layout_figures_are_refused():
    with pytest.raises(flow.FlowError, match="area_um2"):
        flow.read_figures(case("layout_no_antenna.log"), flow.LAYOUT_FIGURES, "layout.log")


def test_timing_figures_keep_their_sign():
    found = flow.read_figures(case("timing_slow.log"), flow.TIMING_FIGURES, "timing_slow.log")
    figures = flow.corner_figures(found, "slow")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.1234, rel=1e-6)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.35288, rel=1e-4)
    assert figures["trim_code_setup_slow_ns"] == pytest.approx(2.24096, rel=1e-4)
    assert figures["trim_code_hold_slow_ns"] == pytest.approx(-0.65118, rel=1e-4)
    assert figures["trim_we_setup_slow_ns"] == pytest.approx(3.63297, rel=1e-4)
    assert figures["trim_we_hold_slow_ns"] == pytest.approx(-1.10436, rel=1e-4)


def test_fmax_is_the_inverse_of_the_shortest_period():
    found = flow.read_figures(case("timing_slow.log"), flow.TIMING_FIGURES, "timing_slow.log")
    assert flow.corner_figures(found, "fast")["fmax_fast_mhz"] == pytest.approx(165.156, rel=1e-4)


@pytest.mark.parametrize("value", ["INF", "1.0000000433293989e+39", "-1e+39", "nan"])
def test_unconstrained_slack_is_refused(value):
    text = case("timing_slow.log").replace("figure setup_slack -0.1234", f"figure setup_slack {value}")
    with pytest.raises(flow.FlowError, match=re.escape(f"setup_slack is {value}")):
        flow.read_figures(text, flow.TIMING_FIGURES, "timing")


@pytest.mark.parametrize("name", ["timing_garbled.log", "timing_twice.log"])
def test_bad_timing_lines_are_refused(name):
    with pytest.raises(flow.FlowError):
        flow.read_figures(case(name), flow.TIMING_FIGURES, name)


def test_check_setup_clean():
    flow.read_check_setup(case("timing_slow.log"))


def test_check_setup_warnings_are_refused():
    with pytest.raises(flow.FlowError, match="unclocked"):
        flow.read_check_setup(case("timing_unclocked.log"))


def test_check_setup_missing_is_refused():
    with pytest.raises(flow.FlowError, match="check_setup"):
        flow.read_check_setup(case("timing_twice.log"))


# routed netlist typing

ORDER = ("clk_gated", "rst_n", "trim_code", "steer")


def typed(**options):
    settings = dict(liberty=CASES / "cells.lib", order=ORDER, skip_empty=True)
    settings.update(options)
    return gates.type_netlist(CASES / "final.v", CASES / "kit.spice", **settings)


def test_kit_views_are_read():
    assert gates.empty_cells(case("kit.spice")) == {"sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__fill_2"}
    outputs = gates.output_pins(case("cells.lib"))
    assert outputs["sky130_fd_sc_hd__dfrtp_2"] == {"Q"}
    assert outputs["sky130_fd_sc_hd__conb_1"] == {"HI", "LO"}
    assert outputs["sky130_fd_sc_hd__clkbuf_1"] == {"X"}


def test_routed_netlist_types_in_the_given_port_order():
    lines, count = typed()
    assert lines[2] == ".subckt trim_ctrl vdd vss clk_gated rst_n trim_code0 trim_code1 steer0 steer1"
    assert count == 7
    assert lines[-1] == ".ends trim_ctrl"


def test_routed_netlist_cells():
    lines, _ = typed()
    assert "xclkload0 n_clknet_0_clk_gated vss vss vdd vdd n_open_clkload0_X sky130_fd_sc_hd__clkbuf_1" in lines
    assert ("xreset_sync_0___DFF_NN0__1 vss vss vdd vdd n_net n_open_reset_sync_0___DFF_NN0__1_LO "
            "sky130_fd_sc_hd__conb_1") in lines
    assert ("xcode_0___DFFE_PN0P_ n_clknet_0_clk_gated trim_code0 rst_n vss vss vdd vdd n_code_0_ "
            "sky130_fd_sc_hd__dfrtp_2") in lines
    assert "xFILLER_1_0 vss vss vdd vdd sky130_fd_sc_hd__decap_3" in lines
    assert not any("tapvpwrvgnd" in line or "fill_2" in line for line in lines if not line.startswith("*"))
    assert "* 2 cells without devices (tap, fill) are left out" in lines


def test_empty_cells_are_typed_unless_skipped():
    lines, count = typed(skip_empty=False)
    assert count == 9
    assert "xTAP_TAPCELL_ROW_0_8 vss vdd sky130_fd_sc_hd__tapvpwrvgnd_1" in lines


def test_left_out_pins_need_the_liberty():
    with pytest.raises(gates.NetlistError, match="pin X of clkload0"):
        typed(liberty=None)


def test_left_out_input_is_refused(tmp_path):
    netlist = tmp_path / "final.v"
    netlist.write_text(case("final.v").replace(".RESET_B(rst_n),\n", ""))
    with pytest.raises(gates.NetlistError, match="pin RESET_B"):
        gates.type_netlist(netlist, CASES / "kit.spice", CASES / "cells.lib", ORDER, True)


def test_wrong_port_order_is_refused():
    with pytest.raises(gates.NetlistError, match="port order"):
        typed(order=("clk_gated", "rst_n", "steer"))


def test_module_order_is_kept_without_an_order():
    lines, _ = typed(order=None)
    assert lines[2] == ".subckt trim_ctrl vdd vss clk_gated rst_n steer0 steer1 trim_code0 trim_code1"


def test_missing_liberty_is_refused(tmp_path):
    with pytest.raises(gates.NetlistError, match="no Liberty"):
        typed(liberty=tmp_path / "nokit.lib")
