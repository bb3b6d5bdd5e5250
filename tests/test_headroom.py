import shutil
from pathlib import Path

import pytest

from alertbias import headroom, post
from alertbias.measure import MeasurementError

CASE = Path(__file__).parent / "cases" / "headroom"

# least |VDS| - vdsat of each group in the case, in mV
EXPECTED = {("up", "pair"): (440.0, "x14", 2), ("up", "load"): (130.0, "x25", 4),
            ("feed", "pair"): (320.0, "xpair_feed", 2), ("feed", "load"): (510.0, "xload_ref", 2),
            ("dn", "pair"): (270.0, "xin_sense", 2), ("dn", "load"): (540.0, "xload_diode", 2),
            ("trim", "pair"): (240.0, "xpair_trim", 2), ("trim", "load"): (520.0, "xmirror_in", 2)}


def texts():
    return (CASE / "cells.spice").read_text(), (CASE / "headroom.txt").read_text()


def run_folder(tmp_path, cells=None, show=None):
    default_cells, default_show = texts()
    (tmp_path / "cells.spice").write_text(default_cells if cells is None else cells)
    (tmp_path / "headroom.txt").write_text(default_show if show is None else show)
    return tmp_path


def set_value(show, device, name, value):
    """The listing with one value of one device replaced by the given text."""
    lines = show.splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith(f"m.{device}.m"))
    row = index + (2 if name == "vds" else 3)
    assert lines[row].split()[0] == name
    lines[row] = f"      {name} {value:>20}"
    return "\n".join(lines) + "\n"


def reversed_listing(show):
    """The same listing with its devices in the opposite order."""
    lines = show.splitlines()
    blocks = [lines[index:index + 4] for index in range(0, len(lines), 4)]
    return "\n".join(line for block in reversed(blocks) for line in block) + "\n"


def reversed_devices(cells):
    """The same netlist with the device lines of each subcircuit in the opposite order."""
    out, body = [], []
    for line in cells.splitlines():
        if line.lower().startswith(".subckt"):
            out.append(line)
            body = []
        elif line.lower().startswith(".ends"):
            joined = []
            for item in body:
                if item.startswith("+"):
                    joined[-1] += "\n" + item
                else:
                    joined.append(item)
            out.extend(reversed(joined))
            out.append(line)
        elif out and not out[-1].lower().startswith(".ends"):
            body.append(line)
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def check_expected(found):
    assert set(found) == set(EXPECTED)
    for key, (margin, device, count) in EXPECTED.items():
        print(f"checking {key}: {found[key]}")
        assert found[key][0] == pytest.approx(margin, rel=1e-9)
        assert found[key][1:] == (device, count)


def test_known_margins():
    check_expected(headroom.margins(*texts()))


def test_margins_in_both_orders():
    cells, show = texts()
    check_expected(headroom.margins(reversed_devices(cells), show))
    check_expected(headroom.margins(cells, reversed_listing(show)))
    check_expected(headroom.margins(reversed_devices(cells), reversed_listing(show)))


def test_swapped_finger_counts_its_magnitude():
    # x25 is drawn with drain and source swapped, so ngspice gives it a negative VDS
    cells, show = texts()
    x25 = "xbench.xdut.xup.xcore.x25"
    assert headroom.margins(cells, set_value(show, x25, "vds", "0.3"))[("up", "load")][0] \
        == pytest.approx(130.0, rel=1e-9)
    show = set_value(show, x25, "vds", "-0.6")
    assert headroom.margins(cells, show)[("up", "load")][0] == pytest.approx(220.0, rel=1e-9)


def test_load_found_by_source_side_too():
    # x0 holds the output side with ga_up on its source; moving it off ga_up unbalances the load
    cells, show = texts()
    cells = cells.replace("X0 vdd udiode ga_up vdd", "X0 vdd udiode vdd vdd")
    with pytest.raises(MeasurementError, match="unequal"):
        headroom.margins(cells, show)


def test_pair_on_one_side_only_fails():
    cells, show = texts()
    cells = cells.replace("xin_sense ga_dn vd_dn tail", "xin_sense mirror vd_dn tail")
    with pytest.raises(MeasurementError, match="no pfet on ga_dn"):
        headroom.margins(cells, show)


def test_pair_off_the_tail_is_not_the_pair():
    cells, show = texts()
    cells = cells.replace("xin_sense ga_dn vd_dn tail tail", "xin_sense ga_dn vd_dn vdd tail")
    with pytest.raises(MeasurementError, match="no pfet on ga_dn"):
        headroom.margins(cells, show)


def test_miswired_gate_still_has_headroom():
    # the feed's sense gate moved to vgp, as the planted sense-node slip does
    cells, show = texts()
    cells = cells.replace("xpair_feed ga_feed vd_feed ftail", "xpair_feed ga_feed vgp ftail")
    check_expected(headroom.margins(cells, show))


def test_swapped_type_fails():
    # a pair device listed as the other type is not the device of the cell list
    cells, show = texts()
    show = show.replace("m.xbench.xdut.xdnloop.xin_sense.msky130_fd_pr__pfet_01v8:",
                        "m.xbench.xdut.xdnloop.xin_sense.msky130_fd_pr__nfet_01v8:")
    with pytest.raises(MeasurementError, match="listed as"):
        headroom.margins(cells, show)


def test_group_without_device_fails():
    cells, show = texts()
    cells = "\n".join(line for line in cells.splitlines() if not line.startswith("xload_"))
    with pytest.raises(MeasurementError, match="no nfet"):
        headroom.margins(cells, show)


@pytest.mark.parametrize("block", ["dn_loop", "trim_loop"])
def test_missing_block_fails(block):
    cells, show = texts()
    start, end = cells.index(f".subckt {block}"), cells.index(f".ends {block}")
    with pytest.raises(MeasurementError, match=f"no subcircuit {block}"):
        headroom.margins(cells[:start] + cells[end + len(f".ends {block}"):], show)


def test_trim_output_side_sets_the_load_margin():
    # the output finger's VDS drawn below the diode's, so the least load margin moves to it
    cells, show = texts()
    show = set_value(show, "xbench.xdut.xtrim.xloop.xmirror_out", "vds", "-0.6")
    assert headroom.margins(cells, show)[("trim", "load")][:2] == (pytest.approx(350.0, rel=1e-9), "xmirror_out")


def test_device_missing_from_listing_fails():
    cells, show = texts()
    lines = show.splitlines()
    index = lines.index("m.xbench.xdut.xup.xcore.x27.msky130_fd_pr__pfet_01v8_lvt:")
    with pytest.raises(MeasurementError, match="x27 is missing"):
        headroom.margins(cells, "\n".join(lines[:index] + lines[index + 4:]))


def test_missing_value_fails():
    cells, show = texts()
    lines = show.splitlines()
    index = lines.index("m.xbench.xdut.xup.xfeed.xload_out.msky130_fd_pr__nfet_01v8:")
    del lines[index + 3]
    with pytest.raises(MeasurementError, match="no vdsat"):
        headroom.margins(cells, "\n".join(lines))


@pytest.mark.parametrize("garbled", ["0.7o", "nan", "-"])
def test_garbled_value_fails(garbled):
    cells, show = texts()
    show = set_value(show, "xbench.xdut.xup.xcore.x13", "vds", garbled)
    with pytest.raises(MeasurementError, match="vds of xbench.xdut.xup.xcore.x13"):
        headroom.margins(cells, show)


def test_stray_line_and_empty_listing_fail():
    cells, show = texts()
    with pytest.raises(MeasurementError, match="not part of"):
        headroom.margins(cells, show + "Error: no such device\n")
    with pytest.raises(MeasurementError, match="no device"):
        headroom.margins(cells, "\n")


def test_post_prints_figures(tmp_path, capsys):
    assert post.main(["dc", "--dir", str(run_folder(tmp_path))]) == 0
    out = capsys.readouterr().out
    for (amplifier, role), (margin, _, _) in EXPECTED.items():
        assert float(out.split(f"sat_{amplifier}_{role}_mv = ")[1].split()[0]) == pytest.approx(margin, rel=1e-6)


def test_post_fails_without_its_files(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "cells.spice").unlink()
    assert post.main(["dc", "--dir", str(folder)]) == 1
    shutil.copy(CASE / "cells.spice", folder / "cells.spice")
    (folder / "headroom.txt").unlink()
    assert post.main(["dc", "--dir", str(folder)]) == 1
