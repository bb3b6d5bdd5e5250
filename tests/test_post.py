import math
from pathlib import Path

import numpy as np
import pytest

from alertbias import measure, post

CASES = Path(__file__).parent / "cases"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments="")


def wake_columns(tau_up=0.3e-6, tau_two=0.6e-6, release=5e-6, tau_trim=0.25e-6):
    time = np.linspace(0, 15e-6, 15001)
    pd = np.where(time < release, 1.8, 0.0)
    step = lambda tau: np.where(time < release, 0.0, 1 - np.exp(-(time - release) / tau))
    return {"time": time, "vdd": np.full_like(time, 1.8), "pd": pd, "iref": np.full_like(time, 10e-6),
            "up": 10e-6 * step(tau_up), "dn": 10e-6 * step(0.2e-6),
            "five": 5e-6 * step(0.2e-6), "two": 2.5e-6 * step(tau_two), "trim": 10e-6 * step(tau_trim)}


def test_wake_figure(tmp_path, capsys):
    write_table(tmp_path / "wake.txt", wake_columns())
    assert post.main(["wake", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    settle = float(out.split("t_settle_us = ")[1].split()[0])
    # the 2.5 uA output is slowest: 0.6 us x ln(200) after the release at 5 us
    assert settle == pytest.approx(0.6 * np.log(200), rel=0.02)


@pytest.mark.parametrize("bench", ["wake", "ramp"])
def test_wake_and_ramp_include_the_trim_output(tmp_path, capsys, bench):
    columns = wake_columns(tau_trim=0.8e-6)
    if bench == "ramp":
        columns["vdd"] = np.where(columns["time"] < 5e-6, 1.8 * columns["time"] / 5e-6, 1.8)
        columns["pd"] = np.zeros_like(columns["time"])
    write_table(tmp_path / f"{bench}.txt", columns)
    assert post.main([bench, "--dir", str(tmp_path)]) == 0
    assert printed(capsys.readouterr().out, "t_settle_us") == pytest.approx(0.8 * np.log(200), rel=0.02)
    del columns["trim"]
    write_table(tmp_path / f"{bench}.txt", columns)
    assert post.main([bench, "--dir", str(tmp_path)]) == 1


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
    columns = macro_columns()
    time = columns["time"]
    asleep = (time > 10e-6) & (time < 30e-6)
    # the 5 uA output leaks 2% of its share in sleep, and the 2.5 uA output is 3% low awake
    columns["five"] = np.where(asleep, 0.1e-6, 5e-6)
    columns["two"] = np.where(asleep, 0.0, 2.425e-6)
    write_table(tmp_path / "macro.txt", columns)
    assert post.main(["macro", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "outputs_ok = 2" in out
    assert printed(out, "trim_checks") == 5
    assert printed(out, "trim_ok") == 5
    assert printed(out, "trim_wrong") == 0

    # code 20 read 1.1% high
    write_table(tmp_path / "macro.txt", macro_columns(trim=trim_segments(first=1.011 * 15e-6)))
    assert post.main(["macro", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "trim_ok") == 4
    assert printed(out, "trim_wrong") == 1


# trim writes as (we rises, code); each pulse lasts 0.1 us and the bench sleeps from 10 us to 30 us
MACRO_WRITES = ((1e-6, 20), (5e-6, 5), (35e-6, 31))


def macro_columns(asleep_currents=None, awake_scale=None, trim=None):
    """Outputs at their share when awake and off in sleep, unless given.

    The trim output follows MACRO_WRITES unless its segments are given as
    (start, current) pairs. The code pins carry each code only around its
    pulse's middle and a stray 7 from its falling edge on.
    """
    time = np.linspace(0, 45e-6, 4501)
    asleep = (time > 10e-6) & (time < 30e-6)
    columns = {"time": time, "vdd": np.full_like(time, 1.8), "pd": np.where(asleep, 1.8, 0.0),
               "iref": np.full_like(time, 10e-6)}
    for name, share in post.SHARES.items():
        leak = (asleep_currents or {}).get(name, 0.0)
        scale = (awake_scale or {}).get(name, 1.0)
        columns[name] = np.where(asleep, leak, scale * share * 10e-6)
    we = np.zeros_like(time)
    code = np.full_like(time, 12.0)
    for rise, value in MACRO_WRITES:
        we[(time >= rise - 1e-12) & (time <= rise + 0.1e-6 + 1e-12)] = 1.8
        code[time >= rise - 0.05e-6] = value
        code[time >= rise + 0.1e-6 - 1e-12] = 7
    columns["we"], columns["code"] = we, code
    share = lambda value: (4 + value) / 16 * 10e-6
    if trim is None:
        trim = [(0.0, share(12)), (1.1e-6, share(20)), (5.1e-6, share(5)), (10e-6, 0.0),
                (30e-6, share(5)), (35.1e-6, share(31))]
    columns["trim"] = np.zeros_like(time)
    for start, current in trim:
        columns["trim"][time >= start - 1e-12] = current
    return columns


def trim_segments(**changes):
    """The trim output of macro_columns with some of its segments changed, by name."""
    share = lambda value: (4 + value) / 16 * 10e-6
    segments = {"reset": (0.0, share(12)), "first": (1.1e-6, share(20)), "last": (5.1e-6, share(5)),
                "asleep": (10e-6, 0.0), "held": (30e-6, share(5)), "after": (35.1e-6, share(31))}
    for name, current in changes.items():
        segments[name] = (segments[name][0], current)
    return list(segments.values())


@pytest.mark.parametrize("changes, passed", [
    ({}, 5),
    # the first write 0.9% high passes, 1.1% high or low fails
    ({"first": 1.009 * 15e-6}, 5), ({"first": 1.011 * 15e-6}, 4), ({"first": 0.989 * 15e-6}, 4),
    # the current of code 20 without the offset of four LSB
    ({"first": 20 / 16 * 10e-6}, 4),
    # 0.1% of code 5's 5.625 uA is 5.6 nA
    ({"asleep": 5e-9}, 5), ({"asleep": 6e-9}, 4), ({"asleep": -6e-9}, 4),
    # wake back at the reset code, not the held code 5
    ({"held": 10e-6}, 4),
    ({"held": 10e-6, "asleep": 1e-7}, 3),
])
def test_macro_trim_checks(changes, passed):
    print(f"trim changed at {changes}")
    assert post.trim_checks(macro_columns(trim=trim_segments(**changes))) == (5, passed)


def test_macro_trim_reads_the_code_at_the_pulse_middle():
    # the pins carry each code only between 30 ns and 70 ns into its pulse, and a stray 7 elsewhere
    columns = macro_columns()
    time = columns["time"]
    columns["code"] = np.full_like(time, 7.0)
    for rise, value in MACRO_WRITES:
        columns["code"][(time > rise + 0.03e-6) & (time < rise + 0.07e-6)] = value
    assert post.trim_checks(columns) == (5, 5)
    columns = macro_columns()
    columns["code"][(columns["time"] > 1.02e-6) & (columns["time"] < 1.08e-6)] = 20.5
    with pytest.raises(measure.MeasurementError, match="not a code"):
        post.trim_checks(columns)


def test_macro_trim_fails_without_writes_or_with_a_write_in_sleep(tmp_path):
    columns = macro_columns()
    columns["we"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasurementError, match="no write"):
        post.trim_checks(columns)
    columns = macro_columns()
    columns["we"][(columns["time"] >= 20e-6) & (columns["time"] <= 20.1e-6)] = 1.8
    with pytest.raises(measure.MeasurementError, match="in sleep"):
        post.trim_checks(columns)
    columns = macro_columns()
    del columns["code"]
    write_table(tmp_path / "macro.txt", columns)
    assert post.main(["macro", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("first, last", [("up", "two"), ("two", "up")])
def test_macro_holds_asleep_outputs_to_a_tenth_of_a_percent(first, last):
    # 77 nA passes 1% of 10 uA but not 0.1%; 0.2 nA is well under 0.1% of any share
    print(f"leaking {first}, then {last}")
    current = {"up": 77e-9, "two": 19e-9}
    assert post.outputs_ok(macro_columns({first: current[first], last: 0.2e-9})) == 3
    assert post.outputs_ok(macro_columns({first: 0.2e-9, last: current[last]})) == 3
    assert post.outputs_ok(macro_columns({first: current[first], last: current[last]})) == 2


def test_macro_asleep_bound_follows_each_share():
    # 0.1% of 5 uA is 5 nA, in either direction
    assert post.outputs_ok(macro_columns({"five": 4e-9})) == 4
    assert post.outputs_ok(macro_columns({"five": 6e-9})) == 3
    assert post.outputs_ok(macro_columns({"five": -6e-9})) == 3


def test_macro_awake_bound_stays_at_one_percent():
    assert post.outputs_ok(macro_columns(awake_scale={"dn": 1.009})) == 4
    assert post.outputs_ok(macro_columns(awake_scale={"dn": 1.011})) == 3
    assert post.outputs_ok(macro_columns(awake_scale={"dn": 0.989})) == 3


def tian_runs(frequency, gain, pole1, pole2, coupling=0.2e-12):
    """Both runs of Tian's method on a loop of known return ratio.

    The amplifier side is R with C, the gate side C_gate with R_gate, and a
    capacitor couples the two sides, so the break is loaded both ways and
    passes signal backwards. The loop's transconductance g0 / (1 + s/pole2)
    gives T = g0 R_total / ((1 + s/pole2) (1 + s R_total C_total)).
    """
    s = 2j * np.pi * frequency
    r_amp, r_gate = 2e6, 8e6
    total_r = r_amp * r_gate / (r_amp + r_gate)
    total_c = 1 / (2 * np.pi * pole1 * total_r)
    c_amp, c_gate = 0.3 * total_c, 0.7 * total_c
    transconductance = gain / total_r / (1 + s / (2 * np.pi * pole2))
    side_amp = 1 / r_amp + s * c_amp
    side_gate = 1 / r_gate + s * c_gate
    link = s * coupling

    # two-port seen from the break, currents into each side
    y11, y12 = side_amp + link, transconductance - link
    y21, y22 = -link, side_gate + link
    total = y11 + y12 + y21 + y22
    columns = {
        "ga": -(y12 + y22) / total, "gc": (y11 + y21) / total,
        "ia": (y11 + y12) / total, "ic": (y21 + y22) / total,
    }
    return columns, transconductance / (side_amp + side_gate)


def two_pole_margin(gain, pole1, pole2):
    """Unity-gain frequency and phase margin of gain / ((1 + s/p1)(1 + s/p2)), by bisection."""
    magnitude = lambda f: gain / math.sqrt((1 + (f / pole1) ** 2) * (1 + (f / pole2) ** 2))
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    return unity, 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))


LOOP_CASES = {"up": (3000, 1e3, 1e7), "feed": (1000, 2e3, 2e6), "dn": (300, 5e3, 3e6),
              "trim": (600, 3e3, 5e6)}


def write_stab(path, frequency, swap=None):
    columns = {"hz": frequency}
    for loop, (gain, pole1, pole2) in LOOP_CASES.items():
        runs, _ = tian_runs(frequency, gain, pole1, pole2)
        if swap == "currents":
            runs["ia"], runs["ic"] = runs["ic"], runs["ia"]
        elif swap == "sides":
            runs["ga"], runs["gc"] = runs["gc"], runs["ga"]
        elif swap == "runs":
            runs["ga"], runs["gc"], runs["ia"], runs["ic"] = runs["ia"], runs["ic"], runs["ga"], runs["gc"]
        elif swap == "sign":
            runs["ia"] = -runs["ia"]
        for name, values in runs.items():
            columns[f"{name}_{loop}_re"] = values.real
            columns[f"{name}_{loop}_im"] = values.imag
    write_table(path, columns)


def printed(out, name):
    return float(out.split(f"{name} = ")[1].split()[0])


def test_tian_recovers_known_loop(tmp_path, capsys):
    frequency = np.logspace(0, 9, 181)
    write_stab(tmp_path / "stab.txt", frequency)
    assert post.main(["stab", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for loop, (gain, pole1, pole2) in LOOP_CASES.items():
        unity, margin = two_pole_margin(gain, pole1, pole2)
        assert printed(out, f"loop_gain_{loop}_db") == pytest.approx(20 * math.log10(gain), abs=0.02)
        assert printed(out, f"f_unity_{loop}_mhz") == pytest.approx(unity / 1e6, rel=0.01)
        assert printed(out, f"pm_{loop}_deg") == pytest.approx(margin, abs=0.5)


def test_tian_keeps_both_loads():
    # the gate side's voltage ratio alone is not the loop gain once the break is loaded both ways
    frequency = np.logspace(0, 9, 181)
    runs, expected = tian_runs(frequency, 300, 5e3, 3e6)
    recovered = measure.tian_loop_gain(runs["ga"], runs["gc"], runs["ia"], runs["ic"])
    assert np.allclose(recovered, expected, rtol=1e-9)
    assert not np.allclose(-runs["ga"] / runs["gc"], expected, rtol=0.05)


@pytest.mark.parametrize("swap", ["currents", "sides", "runs", "sign"])
def test_tian_rejects_swapped_runs_and_signs(tmp_path, capsys, swap):
    frequency = np.logspace(0, 9, 181)
    write_stab(tmp_path / "stab.txt", frequency, swap=swap)
    if post.main(["stab", "--dir", str(tmp_path)]) == 1:
        return
    out = capsys.readouterr().out
    right = []
    for loop, (gain, pole1, pole2) in LOOP_CASES.items():
        unity, margin = two_pole_margin(gain, pole1, pole2)
        right.append(abs(printed(out, f"pm_{loop}_deg") - margin) < 2
                     and abs(printed(out, f"f_unity_{loop}_mhz") / (unity / 1e6) - 1) < 0.05)
    assert not all(right)


def test_tian_missing_column_fails(tmp_path):
    frequency = np.logspace(0, 9, 181)
    write_stab(tmp_path / "stab.txt", frequency)
    text = (tmp_path / "stab.txt").read_text().splitlines()
    header = text[0].split()
    drop = header.index("ic_trim_im")
    rows = [" ".join(field for index, field in enumerate(line.split()) if index != drop) for line in text]
    (tmp_path / "stab.txt").write_text("\n".join(rows) + "\n")
    assert post.main(["stab", "--dir", str(tmp_path)]) == 1


# sleep bench: one run at each of codes 0, 12 and 31, and the clock's charge in every period
SLEEP_SUPPLIES = {0: 0.20e-6, 12: 0.21e-6, 31: 0.23e-6}
SLEEP_TRIMS = {0: 2e-12, 12: 5e-12, 31: -9e-12}
SLEEP_LEAKS = {"up": 77e-9, "dn": -3e-9, "five": 1.5e-9, "two": 0.4e-9}
CLOCK_PERIOD = 0.3e-6
CLOCK_CHARGE = 30e-15


def sleep_columns(supply=0.21e-6, trim=5e-12, leaks=SLEEP_LEAKS, edge=5e-6, stop=55e-6, charge=CLOCK_CHARGE):
    """One run: awake, then asleep from `edge`, with leakage that halves in the last 10 us.

    The clock rises 5 ns before every multiple of 0.3 us, and the supply
    draws `charge` in a triangle of 20 ns halfway through each period.
    """
    step = 10e-9
    index = np.arange(round(stop / step) + 1)
    time = index * step
    asleep = time > edge
    late = time > stop - 10e-6
    leak = lambda late_value: np.where(late, late_value, 2 * late_value)
    samples = round(CLOCK_PERIOD / step)
    pulses = np.where(index % samples == samples // 2, charge / step, 0.0)
    columns = {"time": time, "pd": np.where(asleep, 1.8, 0.0),
               "clk": np.where(index % samples < samples // 2, 1.8, 0.0),
               "idd": np.where(asleep, leak(supply), 40e-6) + pulses}
    for name, share in (("up", 10e-6), ("dn", 10e-6), ("five", 5e-6), ("two", 2.5e-6)):
        columns[name] = np.where(asleep, leak(leaks[name]), share)
    columns["trim"] = np.where(asleep, leak(trim), 10e-6)
    return columns


def sleep_tables(supplies=SLEEP_SUPPLIES, trims=SLEEP_TRIMS, leaks=None, **options):
    return {code: sleep_columns(supplies[code], trims[code], (leaks or {}).get(code, SLEEP_LEAKS), **options)
            for code in supplies}


def write_sleep(folder, tables):
    for code, columns in tables.items():
        write_table(folder / f"sleep_{code}.txt", columns)


def test_sleep_current_and_leaks(tmp_path, capsys):
    write_sleep(tmp_path, sleep_tables())
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    # 30 fC each 0.3 us adds 0.1 uA to every code
    for code, current in SLEEP_SUPPLIES.items():
        assert printed(out, f"idd_pd_code{code}_ua") == pytest.approx(current * 1e6 + 0.1, rel=1e-4)
    assert printed(out, "idd_pd_ua") == pytest.approx(0.33, rel=1e-4)
    # the sunk 10 uA output leaks the other way, which is a magnitude of 3 nA
    for key, value in (("up", 77.0), ("dn", 3.0), ("5u", 1.5), ("2u5", 0.4), ("trim", 0.009)):
        assert printed(out, f"leak_{key}_na") == pytest.approx(value, rel=1e-4)


def test_sleep_supply_counts_each_clock_period_once():
    # the last 5 us hold 16.67 periods but 16 charges, so a plain mean would give the clock 0.096 uA
    supply, _ = post.sleep_figures(sleep_columns(supply=0.2e-6))
    assert supply == pytest.approx(0.2e-6 + CLOCK_CHARGE / CLOCK_PERIOD, rel=1e-9)
    supply, _ = post.sleep_figures(sleep_columns(supply=0.2e-6, charge=0.0))
    assert supply == pytest.approx(0.2e-6, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 12, 31), (31, 12, 0)])
def test_sleep_takes_the_largest_code_in_both_orders(tmp_path, capsys, order):
    supplies = dict(zip(order, (0.20e-6, 0.21e-6, 0.26e-6)))
    trims = dict(zip(order, (2e-12, -4e-12, 11e-12)))
    leaks = dict(zip(order, ({**SLEEP_LEAKS, "up": 60e-9}, {**SLEEP_LEAKS, "up": 70e-9, "dn": -4e-9},
                             {**SLEEP_LEAKS, "up": 90e-9, "dn": 2e-9})))
    print(f"largest supply and leaks at code {order[-1]}, largest dn leak at code {order[1]}")
    write_sleep(tmp_path, sleep_tables(supplies, trims, leaks))
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "idd_pd_ua") == pytest.approx(0.36, rel=1e-4)
    assert printed(out, f"idd_pd_code{order[-1]}_ua") == pytest.approx(0.36, rel=1e-4)
    assert printed(out, f"idd_pd_code{order[0]}_ua") == pytest.approx(0.30, rel=1e-4)
    assert printed(out, "leak_trim_na") == pytest.approx(0.011, rel=1e-4)
    assert printed(out, "leak_up_na") == pytest.approx(90.0, rel=1e-4)
    assert printed(out, "leak_dn_na") == pytest.approx(4.0, rel=1e-4)


def test_sleep_window_is_the_last_5_us():
    supply, leaks = post.sleep_figures(sleep_columns(supply=0.21e-6, trim=-9e-12, stop=45e-6))
    assert supply == pytest.approx(0.31e-6, rel=1e-9)
    assert leaks["up"] == pytest.approx(77e-9, rel=1e-9)
    assert leaks["trim"] == pytest.approx(9e-12, rel=1e-9)
    # 15 us takes in 5 us of doubled leakage, and the clock's periods from 40.195 us to 54.895 us
    supply, leaks = post.sleep_figures(sleep_columns(supply=0.2e-6), window=15e-6)
    assert leaks["up"] == pytest.approx(77e-9 * 4 / 3, rel=1e-3)
    share = (2 * (45 - 40.195) + (54.895 - 45)) / (54.895 - 40.195)
    assert supply == pytest.approx(0.2e-6 * share + 0.1e-6, rel=1e-3)


def test_sleep_needs_pd_to_rise_before_the_window(tmp_path):
    with pytest.raises(measure.MeasurementError, match="inside the averaging window"):
        post.sleep_figures(sleep_columns(edge=52e-6))
    # asleep from the start has no edge, and awake at the end is not sleep
    columns = sleep_columns()
    columns["pd"] = np.full_like(columns["time"], 1.8)
    with pytest.raises(measure.MeasurementError, match="rising edge"):
        post.sleep_figures(columns)
    columns["pd"] = np.zeros_like(columns["time"])
    with pytest.raises(measure.MeasurementError, match="not high"):
        post.sleep_figures(columns)
    # a wake inside the window and a sleep again
    columns = sleep_columns()
    columns["pd"][(columns["time"] > 52e-6) & (columns["time"] < 53e-6)] = 0.0
    with pytest.raises(measure.MeasurementError, match="found 2"):
        post.sleep_figures(columns)


@pytest.mark.parametrize("stop, periods", [(50.5e-6, 1), (49e-6, 0)])
def test_sleep_needs_two_clock_periods_in_the_window(stop, periods):
    columns = sleep_columns()
    columns["clk"][columns["time"] > stop] = 0.0
    print(f"clock stopped at {stop * 1e6} us")
    with pytest.raises(measure.MeasurementError, match=f"{periods} whole clock periods"):
        post.sleep_figures(columns)


def test_sleep_needs_a_run_at_every_code(tmp_path):
    tables = sleep_tables()
    with pytest.raises(measure.MeasurementError, match=r"codes \[0, 12\], not \[0, 12, 31\]"):
        post.sleep_runs({code: tables[code] for code in (0, 12)})
    write_sleep(tmp_path, {code: tables[code] for code in (0, 31)})
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 1


@pytest.mark.parametrize("column", ["pd", "clk", "idd", "up", "dn", "five", "two", "trim"])
def test_sleep_missing_column_fails(tmp_path, column):
    tables = sleep_tables()
    del tables[31][column]
    write_sleep(tmp_path, tables)
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 1


def test_sleep_value_that_is_not_finite_fails(tmp_path):
    tables = sleep_tables()
    tables[12]["idd"][5200] = np.nan
    write_sleep(tmp_path, tables)
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 1


# outputs asleep with the switches set from the code pins

def write_leak(folder, tables):
    """Leak runs hold no clock and no supply current."""
    for code, columns in tables.items():
        write_table(folder / f"leak_{code}.txt", {name: values for name, values in columns.items()
                                                   if name not in ("clk", "idd")})


@pytest.mark.parametrize("order", [(0, 12, 31), (31, 12, 0)])
def test_leak_takes_the_largest_code_in_both_orders(tmp_path, capsys, order):
    trims = dict(zip(order, (2e-12, -4e-12, 11e-12)))
    leaks = dict(zip(order, ({**SLEEP_LEAKS, "up": 60e-9}, {**SLEEP_LEAKS, "up": 70e-9, "dn": -4e-9},
                             {**SLEEP_LEAKS, "up": 90e-9, "dn": 2e-9})))
    write_leak(tmp_path, sleep_tables(SLEEP_SUPPLIES, trims, leaks))
    assert post.main(["leak", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "leak_trim_na") == pytest.approx(0.011, rel=1e-4)
    assert printed(out, "leak_up_na") == pytest.approx(90.0, rel=1e-4)
    assert printed(out, "leak_dn_na") == pytest.approx(4.0, rel=1e-4)
    assert printed(out, "leak_2u5_na") == pytest.approx(0.4, rel=1e-4)
    assert "idd_pd_ua" not in out


def test_leak_agrees_with_the_sleep_run_of_the_same_outputs():
    tables = sleep_tables()
    _, from_sleep = post.sleep_runs(tables)
    assert post.leak_runs(tables) == pytest.approx(from_sleep, rel=1e-12)


@pytest.mark.parametrize("change", ["code", "column", "pd"])
def test_leak_fails_on_a_missing_run_column_or_edge(tmp_path, change):
    tables = sleep_tables()
    if change == "code":
        del tables[12]
    elif change == "column":
        del tables[31]["two"]
    else:
        tables[0]["pd"] = np.zeros_like(tables[0]["time"])
    write_leak(tmp_path, tables)
    assert post.main(["leak", "--dir", str(tmp_path)]) == 1


def test_missing_and_garbled_inputs_fail(tmp_path):
    assert post.main(["wake", "--dir", str(tmp_path)]) == 1
    with pytest.raises(measure.MeasurementError):
        post.read_table(CASES / "wake_garbled.txt", ["time", "up"])
    with pytest.raises(measure.MeasurementError):
        post.read_table(CASES / "stab_missing_column.txt", ["hz", "gc_up_im"])
    (tmp_path / "sleep.txt").write_text("")
    assert post.main(["sleep", "--dir", str(tmp_path)]) == 1


def compliance_sweep(five_error, two_error, trim_error=0.0):
    """One sweep with the trim DAC at code 31, where it sinks 35/16 of iref."""
    points = 12
    iref = np.full(points, 10e-6)
    return {"iref": iref, "up": iref.copy(), "dn": iref.copy(),
            "five": 5e-6 * (1 + five_error), "two": 2.5e-6 * (1 + two_error),
            "trim": 35 / 16 * iref * (1 + trim_error)}


def test_compliance_takes_worst_over_sweeps_in_both_orders():
    ramp = np.linspace(0, 1e-3, 12)
    first = compliance_sweep(ramp, -2 * ramp, 3 * ramp)
    second = compliance_sweep(-0.5 * ramp, 0.5 * ramp, -4 * ramp)
    for tables in ([first, second], [second, first]):
        worst = post.compliance_errors(tables)
        assert worst["five"] == pytest.approx(0.1, rel=1e-6)
        assert worst["two"] == pytest.approx(0.2, rel=1e-6)
        assert worst["trim"] == pytest.approx(0.4, rel=1e-6)
        assert worst["up"] == 0.0


def test_compliance_reads_all_five_sweeps(tmp_path, capsys):
    ramp = np.linspace(0, 1e-3, 12)
    sweeps = {"vup": compliance_sweep(ramp, 0 * ramp), "vdn": compliance_sweep(0 * ramp, -3 * ramp),
              "v5u": compliance_sweep(2 * ramp, 0 * ramp), "v2u5": compliance_sweep(0 * ramp, ramp),
              "vtrim": compliance_sweep(0 * ramp, 0 * ramp, -0.6 * ramp)}
    sweeps["vdn"]["dn"] = sweeps["vdn"]["iref"] * (1 + 0.7 * ramp)
    for source, columns in sweeps.items():
        write_table(tmp_path / f"compliance_{source}", columns)
    assert post.main(["compliance", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    for key, value in (("up", 0.0), ("dn", 0.07), ("5u", 0.2), ("2u5", 0.3), ("trim", 0.06)):
        assert printed(out, f"worst_{key}_pct") == pytest.approx(value, rel=1e-4, abs=1e-9)

    # the trim output's own sweep, and its column in every sweep
    (tmp_path / "compliance_vtrim").unlink()
    assert post.main(["compliance", "--dir", str(tmp_path)]) == 1
    del sweeps["vtrim"], sweeps["vup"]["trim"]
    write_table(tmp_path / "compliance_vtrim", compliance_sweep(0 * ramp, 0 * ramp))
    write_table(tmp_path / "compliance_vup", sweeps["vup"])
    assert post.main(["compliance", "--dir", str(tmp_path)]) == 1


def test_compliance_rejects_missing_sweeps_and_bad_values(tmp_path):
    with pytest.raises(measure.MeasurementError):
        post.compliance_errors([])
    broken = compliance_sweep(np.zeros(12), np.zeros(12))
    broken["iref"][3] = 0.0
    with pytest.raises(measure.MeasurementError):
        post.compliance_errors([broken])
    broken = compliance_sweep(np.zeros(12), np.zeros(12))
    broken["trim"][5] = np.inf
    with pytest.raises(measure.MeasurementError):
        post.compliance_errors([broken])
    assert post.main(["compliance", "--dir", str(tmp_path)]) == 1


def test_signed_error_keeps_its_sign_and_share():
    table = {"iref": np.array([10e-6, 10e-6]), "five": np.array([5.01e-6, 4.98e-6])}
    assert np.allclose(post.signed_error(table, "five"), [0.2, -0.4])
    with pytest.raises(measure.MeasurementError):
        post.signed_error({"iref": np.array([0.0]), "five": np.array([5e-6])}, "five")
    # code 31 is 35 LSB: one LSB low is 1/35 of it, and the code without its offset of 4 LSB far more
    table = {"iref": np.array([10e-6, 10e-6]), "trim": np.array([34 / 16 * 10e-6, 31 / 16 * 10e-6])}
    assert post.signed_error(table, "trim") == pytest.approx([-100 / 35, -400 / 35], rel=1e-9)


# trim DAC transfer

def trim_sweep(errors=None, iref=10e-6):
    """The trim bench's code sweep, each code off its ideal (4 + code) x iref / 16 by `errors` in LSB."""
    code = np.arange(32.0)
    error = np.zeros(32)
    for index, value in (errors or {}).items():
        error[index] = value
    return {"code": code, "iref": np.full(32, iref), "trim": (4 + code + error) * iref / 16}


# a bump of 0.07 LSB at code 20 and a dip of 0.05 LSB at 21: the step into 21 is 0.12 LSB short
TRIM_ERRORS = {0: 0.01, 1: 0.02, 2: -0.03, 20: 0.07, 21: -0.05, 31: 0.035}


@pytest.mark.parametrize("iref", [10e-6, 5e-6])
def test_trim_linearity_known_answer(iref):
    figures = post.trim_linearity(trim_sweep(TRIM_ERRORS, iref))
    assert figures["dnl_lsb"] == pytest.approx(0.12, rel=1e-6)
    assert figures["dnl_worst_code"] == 21
    assert figures["inl_lsb"] == pytest.approx(0.07, rel=1e-6)
    assert figures["inl_worst_code"] == 20
    # the half and the quarter alone, each against code 0
    assert figures["half_lsb"] == pytest.approx(0.04, rel=1e-6)
    assert figures["quarter_lsb"] == pytest.approx(0.01, rel=1e-6)
    assert figures["nonmonotonic"] == 0
    # 0.035 LSB of the 35 LSB at code 31
    assert figures["err_trim31_pct"] == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("low, high", [(5, 25), (25, 5)])
def test_trim_linearity_picks_the_worst_in_both_orders(low, high):
    figures = post.trim_linearity(trim_sweep({low: 0.04, high: -0.06}))
    assert figures["inl_lsb"] == pytest.approx(0.06, rel=1e-6)
    assert figures["inl_worst_code"] == high
    assert figures["dnl_lsb"] == pytest.approx(0.06, rel=1e-6)
    assert figures["dnl_worst_code"] == high


def test_trim_linearity_follows_iref_at_each_code():
    # an ideal DAC on a reference that rises 0.1% a code: no INL, and each step read in its upper code's LSB
    sweep = trim_sweep()
    sweep["iref"] = 10e-6 * (1 + 1e-3 * sweep["code"])
    sweep["trim"] = (4 + sweep["code"]) * sweep["iref"] / 16
    figures = post.trim_linearity(sweep)
    assert figures["inl_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["dnl_lsb"] == pytest.approx(34 * (1 - 1.030 / 1.031), rel=1e-6)
    assert figures["dnl_worst_code"] == 31


def test_trim_curves_keep_their_signs():
    curves = post.trim_curves(trim_sweep(TRIM_ERRORS))
    assert len(curves["dnl"]) == 31 and len(curves["inl"]) == 32
    # the step into code 21 is short and the step into 20 long
    assert curves["dnl"][20] == pytest.approx(-0.12, rel=1e-6)
    assert curves["dnl"][19] == pytest.approx(0.07, rel=1e-6)
    assert curves["inl"][2] == pytest.approx(-0.03, rel=1e-6)
    assert curves["inl"][31] == pytest.approx(0.035, rel=1e-6)
    assert curves["ideal"][12] == pytest.approx(10e-6, rel=1e-9)


def test_trim_linearity_counts_falling_codes():
    assert post.trim_linearity(trim_sweep({10: -1.2}))["nonmonotonic"] == 1
    assert post.trim_linearity(trim_sweep({10: -1.2, 25: -1.5}))["nonmonotonic"] == 2
    # a step of 0.1 LSB is small but still rises
    assert post.trim_linearity(trim_sweep({10: -0.9}))["nonmonotonic"] == 0


def test_trim_bench_prints_counts_as_integers(tmp_path, capsys):
    write_table(tmp_path / "trim.txt", trim_sweep(TRIM_ERRORS))
    assert post.main(["trim", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "nonmonotonic = 0\n" in out and "dnl_worst_code = 21\n" in out
    assert printed(out, "dnl_lsb") == pytest.approx(0.12, rel=1e-4)
    assert printed(out, "err_trim31_pct") == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda sweep: sweep.update(code=sweep["code"][::-1]), "codes 0 to 31 in order"),
    (lambda sweep: sweep.update({name: values[:31] for name, values in sweep.items()}), "codes 0 to 31 in order"),
    (lambda sweep: sweep["trim"].__setitem__(7, np.nan), "not finite"),
    (lambda sweep: sweep["iref"].__setitem__(0, 0.0), "iref is not positive"),
])
def test_trim_linearity_rejects_a_broken_sweep(change, message):
    sweep = trim_sweep()
    change(sweep)
    with pytest.raises(measure.MeasurementError, match=message):
        post.trim_linearity(sweep)


# trim code steps: writes of 0, 31, 0, 15 and 16 from the reset code 12, 3 us apart

STEP_RISES = (1e-6, 4e-6, 7e-6, 10e-6, 13e-6)
STEP_CODES = (12, 0, 31, 0, 15, 16)
STEP_TAUS = (0.1e-6, 0.12e-6, 0.18e-6, 0.1e-6, 0.25e-6)
STEP_DELAY = 20e-9
# (output, start, stop, share): the fixed outputs move by a share of their current for a while
STEP_KICKS = (
    ("up", 4.2e-6, 4.7e-6, 3e-4), ("up", 7.2e-6, 7.7e-6, 5e-4),
    ("dn", 4.3e-6, 4.6e-6, -6e-4), ("dn", 7.3e-6, 7.6e-6, 2e-4),
    # after the small write from 0 to 15, and 2.2 us after a full-scale write
    ("five", 10.2e-6, 10.7e-6, 5e-3), ("five", 4.2e-6, 4.5e-6, 1e-4),
    ("two", 6.2e-6, 6.5e-6, 4e-3), ("two", 7.1e-6, 7.5e-6, -2e-4),
)


def step_columns(rises=STEP_RISES, stop=16e-6, vgn=(0.601, 0.597)):
    """Each write moves the trim output to its code with a first-order step, 20 ns after we rises."""
    time = np.linspace(0, stop, round(stop / 1e-9) + 1)
    share = lambda code: (4 + code) / 16 * 10e-6
    columns = {"time": time, "vdd": np.full_like(time, 1.8), "iref": np.full_like(time, 10e-6)}
    columns["we"] = np.zeros_like(time)
    trim = np.full_like(time, share(STEP_CODES[0]))
    for index, rise in enumerate(rises):
        columns["we"][(time >= rise) & (time <= rise + 40e-9)] = 1.8
        start = rise + STEP_DELAY
        old = float(np.interp(start, time, trim))
        after = time >= start
        trim[after] = share(STEP_CODES[index + 1]) + (old - share(STEP_CODES[index + 1])) * np.exp(
            -(time[after] - start) / STEP_TAUS[index])
    columns["trim"] = trim
    for name, current in (("up", 10e-6), ("dn", -10e-6), ("five", 5e-6), ("two", 2.5e-6)):
        columns[name] = np.full_like(time, current)
    for name, begin, end, share_of in STEP_KICKS:
        inside = (time >= begin) & (time <= end)
        columns[name][inside] *= 1 + share_of
    columns["vgn"] = np.full_like(time, 0.6)
    columns["vgn"][(time >= 4.5e-6) & (time <= 4.6e-6)] = vgn[0]
    columns["vgn"][(time >= 7.5e-6) & (time <= 7.6e-6)] = vgn[1]
    return columns


def test_trim_step_settling_and_kicks():
    figures = post.trim_step_figures(step_columns())
    # a step of n LSB falls to half an LSB after tau ln(2n)
    assert figures["t_settle_up_us"] == pytest.approx(STEP_DELAY + 0.12e-6 * np.log(62), rel=0.01)
    assert figures["t_settle_down_us"] == pytest.approx(STEP_DELAY + 0.18e-6 * np.log(62), rel=0.01)
    assert figures["t_settle_mid_us"] == pytest.approx(STEP_DELAY + 0.25e-6 * np.log(2), rel=0.01)
    # the worst of the two full-scale writes, either one, and nothing of the others or later
    assert figures["kick_up_pct"] == pytest.approx(0.05, rel=1e-6)
    assert figures["kick_dn_pct"] == pytest.approx(0.06, rel=1e-6)
    assert figures["kick_5u_pct"] == pytest.approx(0.01, rel=1e-6)
    assert figures["kick_2u5_pct"] == pytest.approx(0.02, rel=1e-6)
    assert figures["vgn_excursion_mv"] == pytest.approx(3.0, rel=1e-6)
    figures = post.trim_step_figures(step_columns(vgn=(0.5975, 0.6015)))
    assert figures["vgn_excursion_mv"] == pytest.approx(2.5, rel=1e-6)


def test_trim_step_bench_prints_microseconds(tmp_path, capsys):
    write_table(tmp_path / "trim_step.txt", step_columns())
    assert post.main(["trim_step", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "t_settle_up_us") == pytest.approx(0.02 + 0.12 * np.log(62), rel=0.01)
    assert printed(out, "kick_dn_pct") == pytest.approx(0.06, rel=1e-4)
    assert printed(out, "vgn_excursion_mv") == pytest.approx(3.0, rel=1e-4)


def test_trim_step_rejects_a_bench_of_other_writes():
    columns = step_columns()
    columns["we"][columns["time"] > 12e-6] = 0.0
    with pytest.raises(measure.MeasurementError, match="found 4 write pulses"):
        post.trim_step_figures(columns)
    # the write back to 0 only 1.5 us after the full-scale write
    with pytest.raises(measure.MeasurementError, match="followed by another"):
        post.trim_step_figures(step_columns(rises=(1e-6, 4e-6, 5.5e-6, 10e-6, 13e-6)))
    # the table ends 0.3 us after the last write
    columns = step_columns(stop=13.3e-6)
    with pytest.raises(measure.MeasurementError, match="for its final value"):
        post.trim_step_figures(columns)
    columns = step_columns()
    columns["iref"][columns["time"] > 6e-6] = 0.0
    with pytest.raises(measure.MeasurementError, match="iref is not positive"):
        post.trim_step_figures(columns)


@pytest.mark.parametrize("bench, columns, column", [("trim", trim_sweep, "iref"), ("trim_step", step_columns, "vgn")])
def test_trim_bench_missing_column_fails(tmp_path, bench, columns, column):
    table = columns()
    del table[column]
    write_table(tmp_path / f"{bench}.txt", table)
    assert post.main([bench, "--dir", str(tmp_path)]) == 1


# active supply: writes of 0, 12 and 31, a clock of 0.1 us and 0.2 pC a period

ACTIVE_RISES = (1.03e-6, 4.03e-6, 7.03e-6)


def active_columns(supplies, codes=(0, 12, 31), clock_stop=None):
    """The supply settles 0.25 us after each write, 30 uA high until then."""
    step = 5e-9
    index = np.arange(2001)
    time = index * step
    columns = {"time": time, "clk": np.where(index % 20 < 10, 1.8, 0.0)}
    if clock_stop is not None:
        columns["clk"][time > clock_stop] = 0.0
    we = np.zeros_like(time)
    code = np.full_like(time, 12.0)
    idd = np.full_like(time, 50e-6)
    for rise, value in zip(ACTIVE_RISES, codes):
        we[(time >= rise - 1e-12) & (time <= rise + 40e-9 + 1e-12)] = 1.8
        code[time >= rise - 0.05e-6] = value
        code[time >= rise + 40e-9 + 1e-12] = 7
        idd[time > rise + 40e-9] = supplies[value]
        idd[(time > rise + 40e-9) & (time < rise + 0.29e-6)] += 30e-6
    columns["we"], columns["code"] = we, code
    columns["idd"] = idd + np.where(index % 20 == 10, 0.2e-12 / step, 0.0)
    return columns


@pytest.mark.parametrize("supplies", [{0: 40e-6, 12: 45e-6, 31: 60e-6}, {0: 60e-6, 12: 45e-6, 31: 40e-6}])
def test_active_supply_of_each_code(tmp_path, capsys, supplies):
    found = post.active_figures(active_columns(supplies))
    # 0.2 pC each 0.1 us adds 2 uA, and the settling after each write is left out
    assert found == pytest.approx({code: current + 2e-6 for code, current in supplies.items()}, rel=1e-9)
    write_table(tmp_path / "active.txt", active_columns(supplies))
    assert post.main(["active", "--dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert printed(out, "idd_ua") == pytest.approx(62.0, rel=1e-6)
    assert printed(out, "idd_code12_ua") == pytest.approx(47.0, rel=1e-6)


def test_active_supply_rejects_other_writes_and_a_stopped_clock(tmp_path):
    supplies = {0: 40e-6, 12: 45e-6, 31: 60e-6}
    with pytest.raises(measure.MeasurementError, match=r"the codes \[12, 0, 31\]"):
        post.active_figures(active_columns(supplies, codes=(12, 0, 31)))
    with pytest.raises(measure.MeasurementError, match="code 31: 0 whole clock periods"):
        post.active_figures(active_columns(supplies, clock_stop=7.3e-6))
    columns = active_columns(supplies)
    columns["code"][(columns["time"] > 4.04e-6) & (columns["time"] < 4.06e-6)] = 11.5
    with pytest.raises(measure.MeasurementError, match="not a code"):
        post.active_figures(columns)
    columns = active_columns(supplies)
    del columns["clk"]
    write_table(tmp_path / "active.txt", columns)
    assert post.main(["active", "--dir", str(tmp_path)]) == 1
