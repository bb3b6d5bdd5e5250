import numpy as np
import pytest

from alertbias import gmid


def square_law_table(folder, threshold=0.4, k=100e-6, lam=0.1):
    vgs = np.round(np.arange(0, 1.81, 0.01), 4)
    vds = gmid.VDS_POINTS
    overdrive = np.maximum(vgs - threshold, 0)
    current = np.tile(k * overdrive ** 2 + 1e-15, (len(vds), 1))
    gm = np.tile(2 * k * overdrive, (len(vds), 1))
    np.savez(gmid.table_path(folder, "nfet_01v8", 20.0, "tt"), vgs=vgs, vds=vds, id=current, gm=gm,
             gds=lam * current, vth=np.full_like(current, threshold), width_um=10.0, length_um=20.0)


def test_lookup_of_square_law_device(tmp_path):
    square_law_table(tmp_path)
    table = gmid.Table(tmp_path, "nfet_01v8", 20.0, "tt")
    density, vgs, gds_ratio = table.at_gmid(8, 0.25)
    # gm/ID = 2 / (VGS - VT) = 8 at 0.25 V overdrive, ID/W = 100u x 0.0625 / 10 um
    assert vgs == pytest.approx(0.65, abs=0.005)
    assert density == pytest.approx(0.625, rel=0.03)
    assert gds_ratio == pytest.approx(0.1, rel=1e-3)
    ratio, vgs, _ = table.at_current(0.625, 0.25)
    assert ratio == pytest.approx(8, rel=0.03)
    assert vgs == pytest.approx(0.65, abs=0.005)


def test_lookup_rejects_values_off_the_table(tmp_path):
    square_law_table(tmp_path)
    table = gmid.Table(tmp_path, "nfet_01v8", 20.0, "tt")
    with pytest.raises(ValueError):
        table.at_gmid(0.5, 0.25)
    with pytest.raises(ValueError):
        table.at_current(1e6, 0.25)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        gmid.Table(tmp_path, "nfet_01v8", 20.0, "ss_cold")
