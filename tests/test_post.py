from pathlib import Path

import numpy as np
import pytest

from alertbias import measure, post

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def wake_columns(tau_up=0.3e-6, tau_two=0.6e-6, release=5e-6):
    time = np.linspace(0, 15e-6, 15001)
    pd = np.where(time < release, 1.8, 0.0)
    step = lambda tau: np.where(time < release, 0.0, 1 - np.exp(-(time - release) / tau))
    return {"time": time, "vdd": np.full_like(time, 1.8), "pd": pd, "iref": np.full_like(time, 10e-6),
            "up": 10e-6 * step(tau_up), "dn": 10e-6 * step(0.2e-6),
            "five": 5e-6 * step(0.2e-6), "two": 2.5e-6 * step(tau_two)}


def test_wake_figure(tmp_path, capsys):
    write_table(tmp_path / "wake.txt", wake_columns())
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    settle = float(out.split("t_settle_us = ")[1].split()[0])
    # the 2.5 uA output is slowest: 0.6 us x ln(200) after the release at 5 us
    assert settle == pytest.approx(0.6 * np.log(200), rel=0.02)


def test_ramp_starts_at_end_of_supply_ramp(tmp_path, capsys):
    columns = wake_columns(release=10e-6)
    time = columns["time"]
    columns["vdd"] = np.minimum(1.8, 1.8 * time / 10e-6)
    columns["pd"] = np.zeros_like(time)
    write_table(tmp_path / "ramp.txt", columns)
    assert post.main(["ramp", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    start = float(out.split("t_start_us = ")[1].split()[0])
    assert start == pytest.approx(10.0, abs=0.05)


def test_macro_counts_outputs(tmp_path, capsys):
    time = np.linspace(0, 45e-6, 4501)
    asleep = (time > 10e-6) & (time < 30e-6)
    columns = {"time": time, "vdd": np.full_like(time, 1.8), "pd": np.where(asleep, 1.8, 0.0),
               "iref": np.full_like(time, 10e-6)}
    for name, share in post.SHARES.items():
        columns[name] = np.where(asleep, 0.0, share * 10e-6)
    # the 5 uA output leaks 2% of its share in sleep, and the 2.5 uA output is 3% low awake
    columns["five"] = np.where(asleep, 0.1e-6, 5e-6)
    columns["two"] = np.where(asleep, 0.0, 2.425e-6)
    write_table(tmp_path / "macro.txt", columns)
    assert post.main(["macro", "--dir", str(tmp_path)]) == 0
    assert "outputs_ok = 2" in capsys.readouterr().out


def test_stab_figures(tmp_path, capsys):
    frequency = np.logspace(0, 9, 901)
    columns = {"hz": frequency}
    for loop, pole2 in (("up", 1e7), ("feed", 2e6), ("dn", 5e6)):
        loop_gain = 3000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / pole2))
        amplifier = -loop_gain
        columns.update({f"ga_{loop}_re": amplifier.real, f"ga_{loop}_im": amplifier.imag,
                        f"gc_{loop}_re": np.ones_like(frequency), f"gc_{loop}_im": np.zeros_like(frequency)})
    write_table(tmp_path / "stab.txt", columns)
    assert post.main(["stab", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figure = lambda name: float(out.split(f"{name} = ")[1].split()[0])
    assert figure("pm_feed_deg") < figure("pm_dn_deg") < figure("pm_up_deg")
    assert figure("loop_gain_up_db") == pytest.approx(69.54, abs=0.05)


def test_sleep_current(tmp_path, capsys):
    time = np.linspace(0, 20e-6, 401)
    write_table(tmp_path / "sleep.txt", {"time": time, "idd": np.where(time < 2e-6, 50e-6, 0.2e-6)})
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 0
    assert "idd_pd_ua = 0.20000" in capsys.readouterr().out


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert post.main(["wake", "--dir", str(tmp_path)]) == 1
    with pytest.raises(measure.MeasurementError):
        post.read_table(CASES / "wake_garbled.txt", ["time", "up"])
    with pytest.raises(measure.MeasurementError):
        post.read_table(CASES / "stab_missing_column.txt", ["hz", "gc_up_im"])
    (tmp_path / "sleep.txt").write_text("")
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 1


def compliance_sweep(five_error, two_error):
    points = 12
    iref = np.full(points, 10e-6)
    return {"iref": iref, "up": iref.copy(), "dn": iref.copy(),
            "five": 5e-6 * (1 + five_error), "two": 2.5e-6 * (1 + two_error)}


def test_compliance_takes_worst_over_sweeps_in_both_orders():
    ramp = np.linspace(0, 1e-3, 12)
    first = compliance_sweep(ramp, -2 * ramp)
    second = compliance_sweep(-0.5 * ramp, 0.5 * ramp)
    for tables in ([first, second], [second, first]):
        worst = post.compliance_errors(tables)
        assert worst["five"] == pytest.approx(0.1, rel=1e-6)
        assert worst["two"] == pytest.approx(0.2, rel=1e-6)
        assert worst["up"] == pytest.approx(0.0, abs=1e-9)


def test_compliance_rejects_missing_sweeps_and_bad_values(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.compliance_errors([])
    broken = compliance_sweep(np.zeros(12), np.zeros(12))
    broken["iref"][3] = 0.0
    with pytest.raises(measure.MeasurementError):
        post.compliance_errors([broken])
    assert post.main(["compliance", "--dir", str(tmp_path)]) == 1
