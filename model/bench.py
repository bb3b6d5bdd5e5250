"""Model bench: block runs, the model, and its comparison with the transistors"""

import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from alertbias.measure import MeasurementError
from alertbias.post import TRIM_STEPS, trim_linearity
from alertbias.record import read_trim_record, three_sigma

from model import blocks, sizes
from model import equations as eq
from model.blocks import BlockError
from model.equations import ModelError

OUTPUTS = ("up", "dn", "5u", "2u5")
SHARES = {"up": 1.0, "dn": 1.0, "5u": 0.5, "2u5": 0.25}

# an amplifier output this far from its balance point has no loop gain left there
GAP = 1e-3
# the servos must hold a sense node this close to its target, and step it by
# the drain step within this share; the terms are interpolated to zero VDS error
HOLD = 2e-3
STEP_SHARE = 0.1


def log(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set; the model bench runs under signoff")
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(settings[name]).is_file():
            raise ModelError(f"{name} names no file: {settings[name]}")
    try:
        settings["SIGNOFF_VDD"] = float(settings["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD is {settings['SIGNOFF_VDD']!r}") from None
    return settings


def corner_index(supply, vdd):
    index = int(np.argmin(np.abs(supply - vdd)))
    if abs(supply[index] - vdd) > 1e-6:
        raise ModelError(f"the supply sweep has no point at {vdd} V")
    return index


def held(data, name, zero="vin_zero", slope="vin_slope"):
    miss = np.abs(data[zero]).max()
    if miss > HOLD:
        raise BlockError(f"{name}: the zero servo left its sense node {miss * 1e6:.1f} uV from target")
    step = np.abs(data[slope] - data[zero] - blocks.DRAIN_STEP).max()
    if step > STEP_SHARE * blocks.DRAIN_STEP:
        raise BlockError(f"{name}: the drain step is {step * 1e6:.1f} uV off")


def drain_terms(err_zero, err_slope, vin_zero, vin_slope):
    """Slope of a copy's error against its drain, and its error at zero VDS error."""
    slope = (err_slope - err_zero) / (vin_slope - vin_zero)
    return slope, err_zero - slope * vin_zero


def load_over_pair(data, closed):
    """gm of one load device over gm of one input device.

    A current injected into the amplifier output moves the input by I / gm_pair.
    A tail step moves the diode node by half the tail current's step over gm_load.
    """
    pair = blocks.INJECTION / np.abs(data["vin_inject"] - data[f"vin_{closed}"])
    load = np.abs(data["tail_tail"] - data[f"tail_{closed}"]) / (2 * np.abs(data["diode_tail"] - data[f"diode_{closed}"]))
    return load / pair


def point_ranges(supply, bad):
    """Supply points where bad holds, with neighbouring points joined into ranges."""
    supply = np.asarray(supply, dtype=float)
    spans = []
    for index in np.flatnonzero(bad):
        if spans and spans[-1][1] == index - 1:
            spans[-1][1] = index
        else:
            spans.append([index, index])
    return ", ".join(f"{supply[first]:.2f} V" if first == last else f"{supply[first]:.2f} V to {supply[last]:.2f} V"
                     for first, last in spans)


def refuse(name, supply, good, reason):
    """Stop on a block run that the model cannot read at some supply points."""
    good = np.asarray(good, dtype=bool)
    if good.all():
        return
    raise BlockError(f"the model cannot read {name}: {reason} at {np.count_nonzero(~good)} of {good.size} "
                     f"supply points ({point_ranges(supply, ~good)})")


def loop_parameters(name, data, polarity):
    """Loop and unit parameters of a block run whose loop is broken at its ports.

    polarity is +1 for an NMOS copy and -1 for a PMOS copy, whose |VDS|
    falls as its drain rises.
    """
    held(data, name)
    slope, residual = drain_terms(data["err_zero"], data["err_slope"], data["vin_zero"], data["vin_slope"])
    gate = (data["err_gate"] - slope * (data["vin_gate"] - data["vin_zero"])) / blocks.GATE_STEP

    with np.errstate(divide="ignore", invalid="ignore"):
        gain = -(data["ga_up"] - data["ga_down"]) / (data["vin_up"] - data["vin_down"])
        load_to_pair = load_over_pair(data, "c")
    balance_gap = data["ga_bal"] - data["diode_bal"]
    refuse(name, data["supply"], np.isfinite(gain) & (gain > 1), "no loop gain")
    refuse(name, data["supply"], np.abs(balance_gap) < GAP, "the amplifier output far from its balance point")
    refuse(name, data["supply"], np.isfinite(load_to_pair), "no load-to-pair ratio")
    offset = data["vin_bal"] + balance_gap / gain
    shift = data["diode_bal"] - data["gc_c"]
    vin = eq.vds_error(offset, shift, gain)
    return {"gain": gain, "offset": offset, "shift": shift, "vin": vin,
            "vds": polarity * vin, "gds_per_id": polarity * slope, "residual": residual,
            "gm_per_id": polarity * gate, "load_to_pair": load_to_pair, "vin_closed": data["vin_c"],
            "err_closed": data["err_c"]}


def array_parameters(data):
    """Unit parameters of each group of the sink array, and the divided pair's cascode terms."""
    held(data, "div_array")
    found = {}
    for output in ("dn", "5u", "2u5"):
        suffix = "" if output == "dn" else f"_{output}"
        vin = {case: data[f"vin{suffix}_{case}"] for case in ("zero", "slope", "gate", "raised")}
        err = {case: data[f"err_{output}_{case}"] for case in ("zero", "slope", "gate")}
        slope, residual = drain_terms(err["zero"], err["slope"], vin["zero"], vin["slope"])
        step = (1 + err["gate"]) / (1 + err["zero"]) - 1
        gate = (step - slope * (vin["gate"] - vin["zero"])) / blocks.GATE_STEP
        vgs_step = vin["zero"] - data["vin_zero"]
        vgs_slope = ((vin["raised"] - data["vin_raised"]) - vgs_step) / blocks.OUTPUT_STEP
        found[output] = {"gds_per_id": slope, "residual": residual, "gm_per_id": gate,
                         "vgs_step": vgs_step, "vgs_slope": vgs_slope}
    gate_slope = (data["gc_slope"] - data["gc_zero"]) / (data["vin_slope"] - data["vin_zero"])
    found["gate_needed"] = data["gc_zero"] - gate_slope * data["vin_zero"]
    return found


def down_parameters(data, gate_needed, name="dn_loop"):
    """Gain, offset and output shift of the down or trim loop's amplifier run alone."""
    gain = -(data["ga_up"] - data["ga_down"]) / (data["vin_up"] - data["vin_down"])
    balance_gap = data["ga_bal"] - data["diode_bal"]
    target_gap = data["ga_op"] - gate_needed
    load_to_pair = load_over_pair(data, "op")
    refuse(name, data["supply"], np.isfinite(gain) & (gain > 1), "no loop gain")
    refuse(name, data["supply"], np.abs(balance_gap) < GAP, "the amplifier output far from its balance point")
    refuse(name, data["supply"], np.abs(target_gap) < GAP, "the amplifier short of the gate that the array needs")
    refuse(name, data["supply"], np.isfinite(load_to_pair), "no load-to-pair ratio")
    offset = data["vin_bal"] + balance_gap / gain
    shift = data["diode_bal"] - gate_needed
    return {"gain": gain, "offset": offset, "shift": shift, "vin": eq.vds_error(offset, shift, gain),
            "vin_op": data["vin_op"], "load_to_pair": load_to_pair}


# the DAC's spread is judged where the specification judges mismatch, against the record of
# the transistors' own samples there
SPREAD_CORNER = "ss_cold"
SPREAD_DRAWS = 10000
SPREAD_SEED = 7
TRIM_RECORD = blocks.ROOT / "doc" / "results" / "mc-trim.csv"


def trim_parameters(data, reference):
    """Sensed unit, each bit's source against its share of the unit, and the gate that holds vd_trim.

    Each case holds its own vd_trim by a servo, so a source's current is its
    case's output less the sensed unit's at that case's VDS error.
    """
    held(data, "trim_array", "vin_zero", "vin_slope")
    unit_zero = data["out_zero"] / (reference / eq.TRIM_UNIT_LSB) - 1
    unit_slope = data["out_slope"] / (reference / eq.TRIM_UNIT_LSB) - 1
    slope, residual = drain_terms(unit_zero, unit_slope, data["vin_zero"], data["vin_slope"])
    unit = reference / eq.TRIM_UNIT_LSB
    measured = {}
    for source, bit in blocks.TRIM_SOURCES.items():
        vin = data[f"vin_{source}"]
        if np.abs(vin).max() > HOLD:
            raise BlockError(f"trim_array: the servo left vd_trim {np.abs(vin).max() * 1e6:.1f} uV from target "
                             f"with the {source} steered in")
        alone = data[f"out_{source}"] - unit * (1 + residual + slope * vin)
        measured[source] = alone / (1 + slope * vin) / (blocks.TRIM_SHARES[bit] * unit * (1 + residual))
    segments = len(blocks.TRIM_SHARES) - 2
    ratios = np.stack([measured["quarter"], measured["half"]] + [measured["segment"]] * segments, axis=-1)
    refuse("trim_array", data["supply"], np.all((ratios > 0.5) & (ratios < 1.5), axis=-1),
           "a source far from its share of the unit")
    gate_slope = (data["gc_slope"] - data["gc_zero"]) / (data["vin_slope"] - data["vin_zero"])
    return {"gds_per_id": slope, "residual": residual, "ratios": ratios,
            "gate_needed": data["gc_zero"] - gate_slope * data["vin_zero"]}


def linearity(currents):
    """DNL, INL and falling codes of code currents in LSB, as the trim bench takes them."""
    currents = np.asarray(currents, dtype=float)
    codes = np.arange(currents.shape[-1])
    iref = np.full(codes.size, float(TRIM_STEPS))
    try:
        found = trim_linearity({"code": codes, "iref": iref, "trim": currents})
    except MeasurementError as error:
        raise ModelError(f"model code currents: {error}") from None
    return found


def trim_systematic(trim, loop, index):
    """Code currents at one supply point, and the unit's error e0 = residual + gds/ID x dVDS."""
    unit_error = float(trim["residual"][index] + trim["gds_per_id"][index] * loop["vin"][index])
    currents = eq.trim_currents(1 + unit_error, 1.0, trim["ratios"][index], blocks.TRIM_SHARES)
    return currents, unit_error


def mismatch_sigmas(found, sources, count):
    """Relative sigma of a trim source of each kind and of the reference group's current.

    found holds each probe's current by name (drain_sample and ref_sample),
    sources each source's top drain with its count of units in series.
    """
    def column(name):
        return np.array([found[f"{name}_{sample}"] for sample in range(1, count + 1)])

    kinds = {1: [], 2: [], 4: []}
    for drain, depth in sources.items():
        if depth not in kinds:
            raise BlockError(f"trim_array: the source at {drain} stacks {depth} units")
        kinds[depth].append(column(drain))

    # the sensed unit is a unit too
    shares = list(blocks.TRIM_SHARES)
    expected = {1: shares.count(1) + 1, 2: shares.count(0.5), 4: shares.count(0.25)}
    for depth, columns in kinds.items():
        if len(columns) != expected[depth]:
            raise BlockError(f"trim_array holds {len(columns)} sources of {depth} units, the model {expected[depth]}")
    sigma = {name: eq.relative_sigma(np.stack(kinds[depth], axis=1))
             for name, depth in (("unit", 1), ("half", 2), ("quarter", 4))}
    sigma["reference"] = eq.relative_sigma(column("ref")[:, None])
    return sigma


def trim_spread(settings, runs, trim, loop, index, unit_error):
    """3-sigma DNL and INL and the yield of the model's DAC over mismatch draws."""
    folder = Path(settings["SIGNOFF_DIR"])
    text = Path(settings["SIGNOFF_NETLIST"]).read_text()
    groups = sizes.trim_groups(text)
    header = folder / "mismatch_header.spice"
    header.write_text(blocks.mismatch_header(Path(settings["SIGNOFF_HEADER"]).read_text()))
    deck, sources, probes = blocks.mismatch_deck(header, groups, float(runs["ref"]["vgn"][index]),
                                                 float(runs["ref"]["vdn_ref"][index]))
    raw = folder / "trim_mismatch.raw"
    raw.unlink(missing_ok=True)
    blocks.run(deck, folder, "trim_mismatch")
    found = blocks.raw_point(raw, probes)
    sigma = mismatch_sigmas(found, sources, blocks.MISMATCH_SAMPLES)
    offset = eq.amplifier_offset_sigma(groups["trim_pair"], groups["trim_load"], float(loop["load_to_pair"][index]))
    sigma["common"] = abs(float(trim["gds_per_id"][index])) * offset

    currents = eq.trim_draws(1 + unit_error, trim["ratios"][index], blocks.TRIM_SHARES, sigma, SPREAD_DRAWS,
                             SPREAD_SEED)
    figures = [linearity(draw) for draw in currents]
    dnl = np.array([item["dnl_lsb"] for item in figures])
    inl = np.array([item["inl_lsb"] for item in figures])
    falling = np.array([item["nonmonotonic"] for item in figures])
    return {"three_sigma_dnl": three_sigma(dnl), "three_sigma_inl": three_sigma(inl),
            "yield": eq.trim_yield(dnl, inl, falling), "sigma": sigma, "offset": offset}


def agreement_ratio(model, transistors):
    """|model - transistors| / transistors"""
    if not (math.isfinite(transistors) and transistors > 0):
        raise ModelError(f"the transistors' figure is {transistors}, so no agreement can be taken")
    return abs(model - transistors) / transistors


def run_blocks(settings):
    header, netlist, folder = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], Path(settings["SIGNOFF_DIR"])
    runs = {}

    # reference first, since every other block takes its biases from it
    text = blocks.run(blocks.ref_deck(header, netlist), folder, "ref")
    runs["ref"] = blocks.sweep(folder / "ref.txt", ["supply", "reference", "vgn", "vdn_ref", "vbp"])
    runs["ref_noise"] = blocks.scalars(text, ["vgn_noise"], "ref.log")

    text = blocks.run(blocks.core_deck(header, netlist, runs["ref"]), folder, "core")
    runs["core"] = blocks.sweep(folder / "core.txt", blocks.LOOP_COLUMNS + ["vgp_c"])
    runs["core_noise"] = blocks.scalars(text, ["core_op_vin", "core_noise", "core_transfer"], "core.log")

    text = blocks.run(blocks.feed_deck(header, netlist, runs["ref"], runs["core"]), folder, "feed")
    runs["feed"] = blocks.sweep(folder / "feed.txt", blocks.LOOP_COLUMNS)
    runs["feed_noise"] = blocks.scalars(text, ["feed_op_vin", "feed_noise"], "feed.log")

    text = blocks.run(blocks.div_deck(header, netlist, runs["ref"]), folder, "div")
    runs["div"] = blocks.sweep(folder / "div.txt", blocks.DIV_COLUMNS)
    runs["div_noise"] = blocks.scalars(text, ["div_noise_dn", "div_noise_5u", "div_noise_2u5"], "div.log")
    array = array_parameters(runs["div"])

    blocks.run(blocks.dn_deck(header, netlist, runs["ref"], array["gate_needed"]), folder, "dn")
    runs["dn"] = blocks.sweep(folder / "dn.txt", blocks.DN_COLUMNS)

    blocks.run(blocks.trim_deck(header, netlist, runs["ref"]), folder, "trim")
    runs["trim"] = blocks.sweep(folder / "trim.txt", blocks.TRIM_COLUMNS)
    trim = trim_parameters(runs["trim"], runs["ref"]["reference"])
    blocks.run(blocks.dn_deck(header, netlist, runs["ref"], trim["gate_needed"], "trim_loop", "trim_loop"),
               folder, "trim_loop")
    runs["trim_loop"] = blocks.sweep(folder / "trim_loop.txt", blocks.DN_COLUMNS)

    gates = {"gc_up": runs["core"]["gc_c"], "gc_feed": runs["feed"]["gc_c"], "gc_dn": array["gate_needed"]}
    blocks.run(blocks.pd_deck(header, netlist, runs["ref"], runs["core"]["vgp_c"], gates), folder, "pd")
    runs["pd"] = blocks.sweep(folder / "pd.txt", blocks.PD_COLUMNS)
    return runs, array, trim


def check_operating_point(name, swept, noise_run):
    """The noise run must sit where the sweep put the closed loop."""
    if abs(noise_run - swept) > max(10e-6, 0.01 * abs(swept)):
        raise BlockError(f"{name}: the noise run's loop input is {noise_run:.4g} V, the sweep's {swept:.4g} V")


def model_errors(runs, array, feed, core, down):
    """Signed errors of the four outputs at every supply point, with their parts."""
    reference = runs["ref"]["reference"]

    # vgn loses what the other blocks draw from it, so every copy loses its share
    vgn_leak = -(runs["core"]["leak_vgn"] + runs["feed"]["leak_vgn"] + runs["div"]["leak_vgn"]
                 + runs["pd"]["leak_vgn"])
    vgp_leak = runs["pd"]["leak_vgp"]

    parts = {}
    feed_leak = feed["residual"] * reference + vgp_leak + vgn_leak
    feed_error = eq.mirror_error(feed["gds_per_id"], feed["vds"], feed_leak, reference)
    core_error = eq.mirror_error(core["gds_per_id"], core["vds"], core["residual"] * reference, reference)
    errors = {"up": eq.sourced_error(feed_error, core_error)}
    parts["up"] = (feed["gds_per_id"] * feed["vds"] + core["gds_per_id"] * core["vds"],
                   feed_leak / reference + core["residual"])
    vds = {"dn": down["vin"]}
    for output in ("5u", "2u5"):
        vds[output] = eq.divided_vds(down["vin"], array[output]["vgs_step"], array[output]["vgs_slope"],
                                     blocks.COMPLIANCE, blocks.COMPLIANCE)
    for output in ("dn", "5u", "2u5"):
        share = SHARES[output] * reference
        leak = array[output]["residual"] * share + vgn_leak * SHARES[output]
        errors[output] = eq.mirror_error(array[output]["gds_per_id"], vds[output], leak, share)
        parts[output] = (array[output]["gds_per_id"] * vds[output], leak / share)
    return errors, parts, {"feed": feed_error, "core": core_error}


def mismatch_terms(sigma, array, feed, core, down, index):
    """One-sigma mismatch terms in % of each output's share, split into shared and own.

    Shared: the NMOS reference group, which every output copies, and the down
    loop's amplifier offset, which the divided pair follows through vd_dn.
    Everything else belongs to one output alone.
    """
    def at(values):
        return float(np.asarray(values)[index])

    offset = {}
    for name, params in (("feed", feed), ("up", core), ("dn", down)):
        offset[name] = eq.amplifier_offset_sigma(sigma[f"{name}_pair"], sigma[f"{name}_load"],
                                                 at(params["load_to_pair"]))
    gm = {"up": at(feed["gm_per_id"])}
    gds = {"up": at(feed["gds_per_id"])}
    for output in ("dn", "5u", "2u5"):
        gm[output] = at(array[output]["gm_per_id"])
        gds[output] = at(array[output]["gds_per_id"])
    shared = {output: [100 * gm[output] * sigma["ref"], 0.0 if output == "up" else 100 * gds[output] * offset["dn"]]
              for output in OUTPUTS}
    own = {
        "up": [100 * gm["up"] * sigma["feed"], 100 * gds["up"] * offset["feed"],
               100 * at(core["gm_per_id"]) * sigma["pref"], 100 * at(core["gm_per_id"]) * sigma["pmir"],
               100 * at(core["gds_per_id"]) * offset["up"]],
    }
    for output in ("dn", "5u", "2u5"):
        own[output] = [100 * gm[output] * sigma[output]]
    return shared, own, offset


def noise_terms(runs, array, feed, index):
    """Noise of each output at 100 kHz in A/rtHz, with the part that comes through vgn."""
    current = float(runs["ref"]["reference"][index])
    vgn = runs["ref_noise"]["vgn_noise"]
    transfer = runs["core_noise"]["core_transfer"]
    feed_gm = float(feed["gm_per_id"][index]) * current
    feed_own = runs["feed_noise"]["feed_noise"]
    core_own = runs["core_noise"]["core_noise"]
    total = {"up": eq.sourced_noise(feed_gm, vgn, feed_own, transfer, core_own)}
    through_vgn = {"up": transfer * feed_gm * vgn}
    own = {"up": eq.quadrature(transfer * feed_own, core_own)}
    amplifier = runs["dn_noise"]["dn_input_noise"]
    for output in ("dn", "5u", "2u5"):
        share = SHARES[output] * current
        gm = float(array[output]["gm_per_id"][index]) * share
        gds = float(array[output]["gds_per_id"][index]) * share
        div_own = runs["div_noise"][f"div_noise_{output}"]
        total[output] = eq.sunk_noise(gm, vgn, div_own, gds, amplifier)
        through_vgn[output] = gm * vgn
        own[output] = eq.quadrature(div_own, gds * amplifier)
    return total, through_vgn, own


def largest_difference(model, transistor):
    """Largest absolute difference of two error sweeps, in percentage points."""
    model, transistor = np.asarray(model, dtype=float), np.asarray(transistor, dtype=float)
    if model.shape != transistor.shape or model.size == 0:
        raise ModelError("model and transistor sweeps differ in length")
    return float(np.max(np.abs(100 * (model - transistor))))


def write_sweep(path, supply, transistor, model):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["vdd_v", "output", "transistor_pct", "model_pct"])
        for index, vdd in enumerate(supply):
            for output in OUTPUTS:
                writer.writerow([f"{vdd:.3f}", output, f"{100 * transistor[output][index]:.8g}",
                                 f"{100 * model[output][index]:.8g}"])


def figures(settings):
    sigma = sizes.matched_groups(Path(settings["SIGNOFF_NETLIST"]).read_text())
    runs, array, trim = run_blocks(settings)
    supply = runs["ref"]["supply"]
    index = corner_index(supply, settings["SIGNOFF_VDD"])
    folder = Path(settings["SIGNOFF_DIR"])

    # loops
    feed = loop_parameters("up_feed", runs["feed"], +1)
    core = loop_parameters("up_core", runs["core"], -1)
    down = down_parameters(runs["dn"], array["gate_needed"])
    check_operating_point("up_core", runs["core"]["vin_c"][index], runs["core_noise"]["core_op_vin"])
    check_operating_point("up_feed", runs["feed"]["vin_c"][index], runs["feed_noise"]["feed_op_vin"])
    text = blocks.run(blocks.dn_noise_deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], runs["ref"],
                                           float(down["vin_op"][index])), folder, "dn_noise")
    runs["dn_noise"] = blocks.scalars(text, ["dn_output", "dn_input_noise"], "dn_noise.log")

    # errors over the sweep
    errors, parts, path_errors = model_errors(runs, array, feed, core, down)

    # transistors over the same sweep
    blocks.run(blocks.macro_deck(settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]), folder, "macro")
    macro = blocks.sweep(folder / "macro.txt", blocks.MACRO_COLUMNS)
    if np.abs(macro["supply"] - supply).max() > 1e-6:
        raise ModelError("the macro's supply points differ from the block runs'")
    transistor = {output: macro[f"err_{output}"] for output in OUTPUTS}
    write_sweep(folder / "sweep.csv", supply, transistor, errors)

    # mismatch, noise and the budget
    shared, own, offsets = mismatch_terms(sigma, array, feed, core, down, index)
    noise, noise_vgn, noise_own = noise_terms(runs, array, feed, index)
    current = float(runs["ref"]["reference"][index])
    found = {}
    for output in OUTPUTS:
        found[f"model_err_{output}_pct"] = 100 * errors[output][index]
    for output in OUTPUTS:
        found[f"model_dvdd_{output}_pct"] = eq.supply_spread_pct(errors[output])
    for output in OUTPUTS:
        found[f"model_sigma_{output}_pct"] = eq.quadrature(*shared[output], *own[output])
    found["model_noise_up_pa"] = 1e12 * noise["up"]
    noise_pct = {output: 100 * eq.band_rms(noise[output]) / (SHARES[output] * current) for output in OUTPUTS}
    for output in OUTPUTS:
        found[f"model_noise_{output}_pct"] = noise_pct[output]

    low = [-eq.LIMIT_PCT - 100 * errors[output].min() for output in OUTPUTS]
    high = [eq.LIMIT_PCT - 100 * errors[output].max() for output in OUTPUTS]
    own_sigma = [eq.quadrature(*own[output], 100 * eq.band_rms(noise_own[output]) / (SHARES[output] * current))
                 for output in OUTPUTS]
    shared_columns = [shared[output] + [100 * eq.band_rms(noise_vgn[output]) / (SHARES[output] * current)]
                      for output in OUTPUTS]
    fail = eq.budget_fail(low, high, own_sigma, shared_columns)
    found["model_yield_pct"] = 100 * (1 - fail)
    found["model_fail_ppm"] = 1e6 * fail
    found["agree_up_pp"] = largest_difference(errors["up"], transistor["up"])
    found["agree_up_bound_pp"] = eq.agreement_bound_pp(transistor["up"])
    found["agree_up_ratio"] = found["agree_up_pp"] / found["agree_up_bound_pp"]

    # parts and parameters for the datasheet
    for output in ("dn", "5u", "2u5"):
        found[f"agree_{output}_pp"] = largest_difference(errors[output], transistor[output])
    for output in OUTPUTS:
        found[f"tran_err_{output}_pct"] = 100 * transistor[output][index]
        found[f"tran_dvdd_{output}_pct"] = eq.supply_spread_pct(transistor[output])
    for output in OUTPUTS:
        found[f"model_err_{output}_vds_pct"] = 100 * parts[output][0][index]
        found[f"model_err_{output}_leak_pct"] = 100 * parts[output][1][index]
    found["model_err_feed_pct"] = 100 * path_errors["feed"][index]
    found["model_err_core_pct"] = 100 * path_errors["core"][index]
    for name, params in (("feed", feed), ("up", core), ("dn", down)):
        found[f"model_gain_{name}_db"] = 20 * math.log10(abs(float(params["gain"][index])))
        found[f"model_shift_{name}_mv"] = 1e3 * float(params["shift"][index])
        found[f"model_offset_{name}_uv"] = 1e6 * float(params["offset"][index])
        found[f"model_vds_{name}_uv"] = 1e6 * float(params["vin"][index])
        found[f"model_offset_sigma_{name}_mv"] = 1e3 * offsets[name]
    found["model_gds_id_n"] = float(feed["gds_per_id"][index])
    found["model_gds_id_p"] = float(core["gds_per_id"][index])
    found["model_gm_id_n"] = float(feed["gm_per_id"][index])
    found["model_gm_id_p"] = float(core["gm_per_id"][index])
    for output in ("5u", "2u5"):
        raised = eq.divided_vds(down["vin"][index], array[output]["vgs_step"][index],
                                array[output]["vgs_slope"][index], 1.0, blocks.COMPLIANCE)
        base = parts[output][1][index]
        found[f"model_err_{output}_1v_pct"] = 100 * (array[output]["gds_per_id"][index] * raised + base)
    for output in ("dn", "5u", "2u5"):
        found[f"model_noise_{output}_pa"] = 1e12 * noise[output]
    found.update(trim_figures(settings, runs, trim, index))
    return found


def trim_figures(settings, runs, trim, index):
    """The DAC's systematic linearity at this corner, and its spread where mismatch is judged."""
    loop = down_parameters(runs["trim_loop"], trim["gate_needed"], "trim_loop")
    currents, unit_error = trim_systematic(trim, loop, index)
    systematic = linearity(currents)
    ratios = trim["ratios"][index]
    found = {"model_dnl_trim_lsb": systematic["dnl_lsb"], "model_inl_trim_lsb": systematic["inl_lsb"],
             "model_half_trim_lsb": systematic["half_lsb"], "model_quarter_trim_lsb": systematic["quarter_lsb"],
             "model_nonmonotonic_trim": systematic["nonmonotonic"],
             "model_trim_half_ratio": float(ratios[1]), "model_trim_quarter_ratio": float(ratios[0]),
             "model_trim_segment_ratio": float(ratios[2]),
             "model_err_trim_unit_pct": 100 * unit_error,
             "model_gain_trim_db": 20 * math.log10(abs(float(loop["gain"][index]))),
             "model_offset_trim_uv": 1e6 * float(loop["offset"][index]),
             "model_shift_trim_mv": 1e3 * float(loop["shift"][index]),
             "model_vds_trim_uv": 1e6 * float(loop["vin"][index]),
             "model_gds_id_trim": float(trim["gds_per_id"][index])}
    if settings["SIGNOFF_CORNER"] != SPREAD_CORNER:
        log(f"the DAC's spread is taken at {SPREAD_CORNER} only, not at {settings['SIGNOFF_CORNER']}")
        return found

    # spread, and the transistors' own from their record
    transistors = read_trim_record(TRIM_RECORD, SPREAD_CORNER)["three_sigma"]
    spread = trim_spread(settings, runs, trim, loop, index, unit_error)
    found.update({
        "model_3sigma_dnl_trim_lsb": spread["three_sigma_dnl"],
        "model_3sigma_inl_trim_lsb": spread["three_sigma_inl"],
        "model_yield_trim_pct": 100 * spread["yield"],
        "tran_3sigma_dnl_trim_lsb": transistors["dnl_lsb"],
        "tran_3sigma_inl_trim_lsb": transistors["inl_lsb"],
        "agree_dnl_trim_ratio": agreement_ratio(spread["three_sigma_dnl"], transistors["dnl_lsb"]),
        "agree_inl_trim_ratio": agreement_ratio(spread["three_sigma_inl"], transistors["inl_lsb"]),
        "model_sigma_trim_unit_pct": 100 * spread["sigma"]["unit"],
        "model_sigma_trim_half_pct": 100 * spread["sigma"]["half"],
        "model_sigma_trim_quarter_pct": 100 * spread["sigma"]["quarter"],
        "model_sigma_trim_ref_pct": 100 * spread["sigma"]["reference"],
        "model_sigma_trim_common_pct": 100 * spread["sigma"]["common"],
        "model_offset_sigma_trim_mv": 1e3 * spread["offset"],
    })
    return found


def main():
    try:
        settings = environment()
        found = figures(settings)
        bad = [name for name, value in found.items() if not math.isfinite(value)]
        if bad:
            raise ModelError(f"not finite: {', '.join(bad)}")
    except (ModelError, MeasurementError, OSError) as error:
        log(str(error))
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
