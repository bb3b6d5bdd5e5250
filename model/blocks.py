"""Block runs of the model"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from alertbias.figures import parse, require
from alertbias.measure import MeasurementError
from alertbias.post import read_table

ROOT = Path(__file__).resolve().parent.parent

# supply sweep of every block run and of the macro, as in the supply bench
SUPPLY = (1.62, 1.98, 0.01)
SUPPLY_POINTS = 37

# every output sits this far from its own rail
COMPLIANCE = 0.45

# The divided outputs are raised to the top of their range for the cascode's
# VGS shift, which bends too much for a small step to stand for the range.
OUTPUT_STEP = 0.55

# small steps: gate for gm/ID, drain for gds/ID, tail bias and output current for the amplifier's gm
GATE_STEP = 0.1e-3
DRAIN_STEP = 1e-3
TAIL_STEP = 1e-3
INJECTION = 1e-9

# The amplifier gain is taken at the middle of the output's way from its balance
# point to the gate that its loop needs, where it equals that way's mean gain
# for a smooth bend. At the operating point it reads up to 13% low.
GAIN_STEP = 10e-3

# bench servos
SERVO = 1e3
INPUT_SERVO = 10
ARRAY_GATE = 0.75

NOISE_HZ = 100e3

FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|singular matrix|"
                     r"timestep too small|source stepping failed|transient op|iteration limit|"
                     r"no such vector|could not find|unknown subckt", re.IGNORECASE)


class BlockError(MeasurementError):
    pass


def control(lines):
    head = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    return "\n".join([".control"] + head + lines + [".endc", ".end", ""])


def head(title, header, netlist, extra=()):
    lines = [f"model block run: {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    lines += ["vdd vdd 0 {vdd}"]
    return lines


def table(name, node, supply, values):
    """A bench source that gives a value taken from another block's run at each supply."""
    if len(supply) != len(values) or len(supply) < 2:
        raise BlockError(f"table {name} has {len(supply)} supplies and {len(values)} values")
    if not np.all(np.isfinite(values)):
        raise BlockError(f"table {name} holds a value that is not finite")
    pairs = [f"{s:.6f}, {v:.15e}" for s, v in zip(supply, values)]
    lines = [f"b{name} {node} 0 v = pwl(v(vdd),"]
    for index in range(0, len(pairs), 4):
        tail = "," if index + 4 < len(pairs) else ")"
        lines.append("+ " + ", ".join(pairs[index:index + 4]) + tail)
    return lines


def servo(base, gain, error):
    """A bench servo, linear, since any bend or clamp stalls ngspice's Newton steps."""
    return f"{base} + {gain:g} * ({error})"


def supply_sweep():
    start, stop, step = SUPPLY
    return f"dc vdd {start} {stop} {step}"


# reference cell with the fixture's reference source
def ref_deck(header, netlist):
    lines = head("ref_cell", header, netlist, [ROOT / "benches" / "fixture.sp"])
    lines += [
        "xsource vdd iref_source reference_source",
        "viref iref_source iref 0",
        "bawake pd_b 0 v = v(vdd)",
        "xdut vdd 0 iref vdn_ref vbp pd_b ref_cell",
        "vnoise_input noise_input 0 dc 0 ac 1",
    ]
    lines.append(control([
        supply_sweep(),
        "let supply = v(vdd)",
        "let reference = i(viref)",
        "let vgn = v(iref)",
        "let vdn_ref = v(vdn_ref)",
        "let vbp = v(vbp)",
        "wrdata ref.txt supply reference vgn vdn_ref vbp",
        f"noise v(iref) vnoise_input dec 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        'echo "vgn_noise = $&onoise_spectrum"',
    ]))
    return "\n".join(lines)


LOOP_CASES = ("c", "bal", "up", "down", "zero", "slope", "gate", "tail", "inject")
LOOP_COLUMNS = ["supply"] + [f"{kind}_{case}" for case in LOOP_CASES for kind in ("vin", "err")] + [
    "gc_c", "gc_zero", "gc_slope"] + [f"{kind}_{case}" for case in ("bal", "up", "down")
                                      for kind in ("ga", "diode")] + [
    "diode_c", "diode_tail", "tail_c", "tail_tail", "leak_vgn"]


def loop_cases(cell, ports, sense, reference, diode, current, tail_current):
    """Instances of a block whose loop is broken at its ga and gc ports.

    c is the block's own loop, closed as its parent closes it. bal, up and
    down close it too, through a source that puts the amplifier output at
    its diode node (by c's own gap between gate and diode) and 10 mV above
    and below the middle of that gap. zero and slope hold the sense node at its reference
    and 1 mV above it by a servo on the cascode gate, and gate is zero with
    the mirror's gate stepped. tail is c with the amplifier's tail bias
    stepped, and inject is c with a small current into the amplifier output.

    ports(case) gives the instance's port list, reference(case) and
    current(case) the expressions of its reference node and of its copy's
    error, tail_current(case) that of its amplifier's tail current.
    """
    lines = []
    for case in LOOP_CASES:
        lines.append(f"x{case} {ports(case)} {cell}")
        ga, gc = f"ga_{case}", f"gc_{case}"
        if case in ("c", "tail", "inject"):
            lines.append(f"vjoin_{case} {ga} {gc} 0")
        elif case == "bal":
            lines.append(f"bshift_{case} {gc} {ga} v = v(gc_c) - v(xc.{diode})")
        elif case in ("up", "down"):
            step = GAIN_STEP if case == "up" else -GAIN_STEP
            lines.append(f"bshift_{case} {gc} {ga} v = (v(gc_c) - v(xc.{diode})) / 2 - {step:g}")
        else:
            step = DRAIN_STEP if case == "slope" else 0
            hold = f"{reference(case)} + {step:g}"
            lines.append(f"bservo_{case} {gc} 0 v = " + servo("v(gc_c)", SERVO, f"{hold} - v(x{case}.{sense})"))
    lines.append(f"iinject 0 ga_inject dc {INJECTION:g}")

    vectors = ["let supply = v(vdd)"]
    for case in LOOP_CASES:
        vectors += [f"let vin_{case} = v(x{case}.{sense}) - {reference(case)}",
                    f"let err_{case} = {current(case)}"]
    vectors += ["let gc_c = v(gc_c)", "let gc_zero = v(gc_zero)", "let gc_slope = v(gc_slope)"]
    for case in ("bal", "up", "down"):
        vectors += [f"let ga_{case} = v(ga_{case})", f"let diode_{case} = v(x{case}.{diode})"]
    for case in ("c", "tail"):
        vectors += [f"let diode_{case} = v(x{case}.{diode})", f"let tail_{case} = {tail_current(case)}"]
    return lines, vectors


# up core: the PMOS reference fed from an ideal sink of the reference current
def core_deck(header, netlist, ref):
    supply = ref["supply"]
    lines = head("up_core", header, netlist)
    lines += table("vgn", "vgn", supply, ref["vgn"])
    lines += table("iref", "iref_value", supply, ref["reference"])
    lines += ["bawake pd_b 0 v = v(vdd)", "vleg_top leg_top 0 0", "vvgn_zero vgn vgn_zero 0",
              f"bvgn_tail vgn_tail 0 v = v(vgn) + {TAIL_STEP:g}",
              f"bvgp_gate vgp_gate 0 v = v(vgp_zero) + {GATE_STEP:g}"]
    for case in LOOP_CASES:
        if case != "gate":
            lines += [f"vsink_{case} vgp_{case} sink_{case} 0", f"bsink_{case} sink_{case} 0 i = v(iref_value)"]
        lines += [f"vout_{case} out_{case} hold_{case} 0", f"bhold_{case} hold_{case} 0 v = v(vdd) - {COMPLIANCE}",
                  f"vvss_{case} vss_{case} 0 0"]

    # the gate case steps vgp from the zero case's own, with its drain held at the zero case's reference
    def ports(case):
        bias = {"zero": "vgn_zero", "tail": "vgn_tail"}.get(case, "vgn")
        return f"vdd vss_{case} {bias} vgp_{case} ga_{case} gc_{case} pd_b out_{case} leg_top"

    def reference(case):
        return "v(xzero.vdp_ref)" if case == "gate" else f"v(x{case}.vdp_ref)"

    def current(case):
        if case == "gate":
            return "i(vout_gate) / i(vout_zero) - 1"
        return f"i(vout_{case}) / i(vsink_{case}) - 1"

    cases, vectors = loop_cases("up_core", ports, "vd_up", reference, "udiode", current,
                                lambda case: f"i(vvss_{case})")
    lines += cases
    lines += ["iac_c vgp_c 0 dc 0 ac 1", "hsense_c sense_c 0 vout_c 1", "rsense_c sense_c 0 1g"]
    vectors += ["let vgp_c = v(vgp_c)", "let leak_vgn = i(vvgn_zero)"]
    lines.append(control([
        supply_sweep(), *vectors,
        "wrdata core.txt " + " ".join(LOOP_COLUMNS + ["vgp_c"]),
        "op",
        "let op_vin = v(xc.vd_up) - v(xc.vdp_ref)",
        'echo "core_op_vin = $&op_vin"',
        f"noise v(sense_c) iac_c dec 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        'echo "core_noise = $&onoise_spectrum"',
        f"ac dec 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let transfer = abs(i(vout_c))",
        'echo "core_transfer = $&transfer"',
    ]))
    return "\n".join(lines)


# up feed: its drain vgp held where the up core's own run puts it
def feed_deck(header, netlist, ref, core):
    supply = ref["supply"]
    lines = head("up_feed", header, netlist)
    lines += table("vgn", "vgn", supply, ref["vgn"])
    lines += table("vdn_ref", "vdn_ref", supply, ref["vdn_ref"])
    lines += table("vbp", "vbp", supply, ref["vbp"])
    lines += table("iref", "iref_value", supply, ref["reference"])
    lines += table("vgp", "vgp", supply, core["vgp_c"])
    lines += ["vvgn_zero vgn vgn_zero 0", f"bvgn_gate vgn_gate 0 v = v(vgn) + {GATE_STEP:g}",
              f"bvbp_tail vbp_tail 0 v = v(vbp) + {TAIL_STEP:g}"]
    for case in LOOP_CASES:
        lines += [f"vvgp_{case} vgp vgp_{case} 0", f"vvdd_{case} vdd vdd_{case} 0"]

    def ports(case):
        gate = {"zero": "vgn_zero", "gate": "vgn_gate"}.get(case, "vgn")
        bias = "vbp_tail" if case == "tail" else "vbp"
        return f"vdd_{case} 0 {gate} vdn_ref {bias} vgp_{case} ga_{case} gc_{case}"

    def current(case):
        if case == "gate":
            return "i(vvgp_gate) / i(vvgp_zero) - 1"
        return f"i(vvgp_{case}) / v(iref_value) - 1"

    cases, vectors = loop_cases("up_feed", ports, "vd_feed", lambda case: "v(vdn_ref)", "fdiode", current,
                                lambda case: f"i(vvdd_{case})")
    lines += cases
    lines += ["hsense_c sense_c 0 vvgp_c 1", "rsense_c sense_c 0 1g", "vnoise_input noise_input 0 dc 0 ac 1"]
    vectors += ["let leak_vgn = i(vvgn_zero)"]
    lines.append(control([
        supply_sweep(), *vectors,
        "wrdata feed.txt " + " ".join(LOOP_COLUMNS),
        "op",
        "let op_vin = v(xc.vd_feed) - v(vdn_ref)",
        'echo "feed_op_vin = $&op_vin"',
        f"noise v(sense_c) vnoise_input dec 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        'echo "feed_noise = $&onoise_spectrum"',
    ]))
    return "\n".join(lines)


DIV_COLUMNS = ["supply"] + [f"{kind}_{case}" for case in ("zero", "slope", "gate", "raised")
                            for kind in ("vin", "vin_5u", "vin_2u5", "err_dn", "err_5u", "err_2u5")] + [
    "gc_zero", "gc_slope", "leak_vgn"]


# sink array: gc_dn from a servo on the four-unit drain
def div_deck(header, netlist, ref):
    supply = ref["supply"]
    lines = head("div_array", header, netlist)
    lines += table("vgn", "vgn", supply, ref["vgn"])
    lines += table("vdn_ref", "vdn_ref", supply, ref["vdn_ref"])
    lines += table("iref", "iref_value", supply, ref["reference"])
    lines += [f"bvgn_gate vgn_gate 0 v = v(vgn) + {GATE_STEP:g}", "vvgn_zero vgn vgn_zero 0"]
    raised = COMPLIANCE + OUTPUT_STEP
    cases = (("zero", "vgn_zero", 0, COMPLIANCE), ("slope", "vgn", DRAIN_STEP, COMPLIANCE),
             ("gate", "vgn_gate", 0, COMPLIANCE), ("raised", "vgn", 0, raised))
    for case, gate, step, level in cases:
        lines += [
            f"x{case} 0 {gate} gc_{case} vd_{case} dn_{case} five_{case} two_{case} div_array",
            f"bservo_{case} gc_{case} 0 v = "
            + servo(ARRAY_GATE, SERVO, f"v(vdn_ref) + {step:g} - v(vd_{case})"),
            f"vdn_{case} dn_{case} 0 {COMPLIANCE}",
            f"vfive_{case} five_{case} 0 {level}",
            f"vtwo_{case} two_{case} 0 {level}",
        ]
    for name in ("dn", "five", "two"):
        lines += [f"h{name} sense_{name} 0 v{name}_zero 1", f"rsense_{name} sense_{name} 0 1g"]
    lines += ["vnoise_input noise_input 0 dc 0 ac 1"]
    vectors = ["let supply = v(vdd)"]
    for case, *_ in cases:
        vectors += [
            f"let vin_{case} = v(vd_{case}) - v(vdn_ref)",
            f"let vin_5u_{case} = v(x{case}.vd_5u) - v(vdn_ref)",
            f"let vin_2u5_{case} = v(x{case}.vd_2u5) - v(vdn_ref)",
            f"let err_dn_{case} = -i(vdn_{case}) / v(iref_value) - 1",
            f"let err_5u_{case} = -2 * i(vfive_{case}) / v(iref_value) - 1",
            f"let err_2u5_{case} = -4 * i(vtwo_{case}) / v(iref_value) - 1",
        ]
    vectors += ["let gc_zero = v(gc_zero)", "let gc_slope = v(gc_slope)", "let leak_vgn = i(vvgn_zero)"]
    sweep = [supply_sweep(), *vectors, "wrdata div.txt " + " ".join(DIV_COLUMNS)]
    for name, label in (("dn", "dn"), ("five", "5u"), ("two", "2u5")):
        sweep += [f"noise v(sense_{name}) vnoise_input dec 1 {NOISE_HZ:g} {NOISE_HZ:g}",
                  f'echo "div_noise_{label} = $&onoise_spectrum"']
    lines.append(control(sweep))
    return "\n".join(lines)


DN_CASES = ("op", "bal", "up", "down", "tail", "inject")
DN_COLUMNS = ["supply"] + [f"{kind}_{case}" for case in DN_CASES for kind in ("vin", "ga", "diode", "tail")]


# down or trim loop amplifier alone, its sense input servoed to put its output at a target
def dn_deck(header, netlist, ref, gate, cell="dn_loop", name="dn"):
    supply = ref["supply"]
    lines = head(cell, header, netlist)
    lines += table("vdn_ref", "vdn_ref", supply, ref["vdn_ref"])
    lines += table("vbp", "vbp", supply, ref["vbp"])
    node = f"gc_{name}"
    lines += table(node, node, supply, gate)
    middle = f"(v({node}) + v(xbal.mirror)) / 2"
    targets = {"op": f"v({node})", "bal": "v(xbal.mirror)", "up": f"{middle} + {GAIN_STEP:g}",
               "down": f"{middle} - {GAIN_STEP:g}", "tail": f"v({node})", "inject": f"v({node})"}
    lines += [f"bvbp_tail vbp_tail 0 v = v(vbp) + {TAIL_STEP:g}", f"iinject 0 ga_inject dc {INJECTION:g}"]
    for case, target in targets.items():
        bias = "vbp_tail" if case == "tail" else "vbp"
        lines += [f"bsense_{case} vd_{case} 0 v = "
                  + servo("v(vdn_ref)", INPUT_SERVO, f"v(ga_{case}) - ({target})"),
                  f"vvdd_{case} vdd vdd_{case} 0",
                  f"x{case} vdd_{case} 0 {bias} vdn_ref vd_{case} ga_{case} {cell}"]
    vectors = ["let supply = v(vdd)"]
    for case in targets:
        vectors += [f"let vin_{case} = v(vd_{case}) - v(vdn_ref)", f"let ga_{case} = v(ga_{case})",
                    f"let diode_{case} = v(x{case}.mirror)", f"let tail_{case} = i(vvdd_{case})"]
    lines.append(control([supply_sweep(), *vectors, f"wrdata {name}.txt " + " ".join(DN_COLUMNS)]))
    return "\n".join(lines)


# down loop amplifier at its operating input, for its input noise
def dn_noise_deck(header, netlist, ref, vin):
    supply = ref["supply"]
    lines = head("dn_loop noise", header, netlist)
    lines += table("vdn_ref", "vdn_ref", supply, ref["vdn_ref"])
    lines += table("vbp", "vbp", supply, ref["vbp"])
    lines += [
        f"vdelta delta 0 dc {vin:.15e} ac 1",
        "bsense vd_a 0 v = v(vdn_ref) + v(delta)",
        "xa vdd 0 vbp vdn_ref vd_a ga_a dn_loop",
    ]
    lines.append(control([
        "op",
        "let ga = v(ga_a)",
        'echo "dn_output = $&ga"',
        f"noise v(ga_a) vdelta dec 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        'echo "dn_input_noise = $&inoise_spectrum"',
    ]))
    return "\n".join(lines)


# share of a unit of each steering bit's source: quarter, half, then the seven segments
TRIM_SHARES = (0.25, 0.5, 1, 1, 1, 1, 1, 1, 1)

# Each measured source is steered in by its bit. One segment stands for all seven, since
# they differ by at most 2e-6 of a unit in the schematic, and each case costs 0.5 s.
TRIM_SOURCES = {"quarter": 0, "half": 1, "segment": 2}
TRIM_CASES = ("zero", "slope", *TRIM_SOURCES)
DUMP_GATE = 1.0

# A servo gain of 1000 on gc_trim left Newton's steps failing at 28 of the 37 supply
# points at tt. At 100, from the middle of gc_trim's range (0.81 V to 0.87 V over the
# grid), vd_trim sits within 0.3 mV of its target, and the terms are taken at zero VDS
# error from the drain step, as for the other arrays.
TRIM_SERVO = 100
TRIM_GATE = 0.84
TRIM_COLUMNS = ["supply"] + [f"{kind}_{case}" for case in TRIM_CASES for kind in ("vin", "out")] + [
    "gc_zero", "gc_slope"]


# trim array: the sensed unit alone, and with each source steered in, gc_trim from a servo on vd_trim
def trim_deck(header, netlist, ref):
    supply = ref["supply"]
    lines = head("trim_array", header, netlist)
    lines += table("vgn", "vgn", supply, ref["vgn"])
    lines += table("vdn_ref", "vdn_ref", supply, ref["vdn_ref"])

    # A source steered off is not measured, and at DC its drain moves no shared node. Its dump
    # gate is held at 1 V, near vdump, which puts its drain near 0.5 V as in the macro. The
    # drivers' vdump replica made the sweep 20 times slower, and a dump gate at vdd 10 times.
    lines.append(f"vdump dump_gate 0 {DUMP_GATE:g}")
    for case in TRIM_CASES:
        gates = [("vdd", "0") if TRIM_SOURCES.get(case) == bit else ("0", "dump_gate")
                 for bit in range(len(TRIM_SHARES))]
        ports = " ".join(on for on, _ in gates) + " " + " ".join(off for _, off in gates)
        step = DRAIN_STEP if case == "slope" else 0
        lines += [f"x{case} vdd 0 vgn gc_{case} vd_{case} out_{case} {ports} trim_array",
                  f"bservo_{case} gc_{case} 0 v = "
                  + servo(TRIM_GATE, TRIM_SERVO, f"v(vdn_ref) + {step:g} - v(vd_{case})"),
                  f"vout_{case} out_{case} 0 {COMPLIANCE}"]
    vectors = ["let supply = v(vdd)"]
    for case in TRIM_CASES:
        vectors += [f"let vin_{case} = v(vd_{case}) - v(vdn_ref)", f"let out_{case} = -i(vout_{case})"]
    vectors += ["let gc_zero = v(gc_zero)", "let gc_slope = v(gc_slope)"]
    lines.append(control([supply_sweep(), *vectors, "wrdata trim.txt " + " ".join(TRIM_COLUMNS)]))
    return "\n".join(lines)


MISMATCH_SEED = 1
MISMATCH_SAMPLES = 100
MISMATCH_SWITCH = re.compile(r"^\.param\s+MC_MM_SWITCH\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)
SEED_OPTION = re.compile(r"^\.option\s+seed\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def mismatch_header(text, seed=MISMATCH_SEED):
    """The run's model header with the kit's mismatch on and a fixed seed."""
    if len(MISMATCH_SWITCH.findall(text)) != 1:
        raise BlockError("the model header has no single .param MC_MM_SWITCH line to turn mismatch on")
    text = MISMATCH_SWITCH.sub(".param MC_MM_SWITCH=1", text)
    text = SEED_OPTION.sub("", text)
    return f".option seed={seed}\n" + text


def trim_sources(units):
    """Top drain of each trim source, with its count of units in series down to vss.

    The sensed source is the one on vd_trim.
    """
    by_drain = {}
    for device in units:
        if device.drain in by_drain:
            raise BlockError(f"trim_array: two units drive {device.drain}")
        by_drain[device.drain] = device
    sources = {device.source for device in units}
    found = {}
    for top in (device for device in units if device.drain not in sources):
        node, depth = top.drain, 0
        while node != "vss":
            if node not in by_drain or depth >= len(units):
                raise BlockError(f"trim_array: the units below {top.drain} do not reach vss")
            node, depth = by_drain[node].source, depth + 1
        found[top.drain] = depth
    if "vd_trim" not in found or found["vd_trim"] != 1:
        raise BlockError("trim_array: no single unit sits on vd_trim")
    return found


def subcircuit(name, ports, devices):
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device in devices:
        if not device.line:
            raise BlockError(f"{device.name} has no netlist line")
        lines.append(device.line)
    return lines + [f".ends {name}"]


# trim and reference units with the kit's mismatch, each sample its own instances
def mismatch_deck(header, groups, vgn, vdn_ref, count=MISMATCH_SAMPLES):
    """Every source's top drain and the reference units' drains are held at vdn_ref, the gates at vgn.

    The cascodes are left out. Their threshold spread moves a unit's drain by
    under 1 mV, which is about 0.01% of its current against the unit's 0.3%.
    """
    sources = trim_sources(groups["units"])
    drains = sorted(sources)
    lines = ["model block run: trim units with mismatch", f".include {header}"]
    lines += subcircuit("trim_units", ["vss", "vgn", *drains], groups["units"])
    lines += subcircuit("ref_units", ["vss", "vgn", "vdn_ref"], groups["reference"])
    lines += [f"vvgn vgn 0 {vgn:.15e}", f"vvdn_ref vdn_ref 0 {vdn_ref:.15e}"]
    probes = {}
    for sample in range(1, count + 1):
        lines.append(f"xt{sample} 0 vgn " + " ".join(f"{drain}_{sample}" for drain in drains) + " trim_units")
        lines += [f"v{drain}_{sample} vdn_ref {drain}_{sample} 0" for drain in drains]
        lines += [f"xr{sample} 0 vgn ref_{sample} ref_units", f"vref_{sample} vdn_ref ref_{sample} 0"]
        probes[f"ref_{sample}"] = f"i(vref_{sample})"
        probes.update({f"{drain}_{sample}": f"i(v{drain}_{sample})" for drain in drains})

    # one raw write, since a let or an echo per probe took seconds among thousands of vectors
    lines.append(control(["set filetype=ascii", "op", "write trim_mismatch.raw"]))
    return "\n".join(lines), sources, probes


def raw_point(path, probes):
    """Named vectors of an ASCII raw file of one operating point."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"no simulator output at {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BlockError(f"{path} is not an ASCII raw file") from None
    if points != 1 or len(lines) < values_at + count:
        raise BlockError(f"{path} holds {points} points and {len(lines) - values_at} values, expected one point "
                         f"of {count}")
    names = [line.split()[1] if len(line.split()) == 3 else None for line in lines[start:start + count]]
    if None in names:
        raise BlockError(f"{path}: a variable line is not understood")
    values = [lines[values_at].split()[-1]] + [line.strip() for line in lines[values_at + 1:values_at + count]]
    index = {name.lower(): position for position, name in enumerate(names)}
    found = {}
    for name, vector in probes.items():
        if vector.lower() not in index:
            raise BlockError(f"{path} holds no {vector}")
        text = values[index[vector.lower()]]
        try:
            value = float(text)
        except ValueError:
            raise BlockError(f"{path}: {vector} is {text!r}, not a number") from None
        if not np.isfinite(value):
            raise BlockError(f"{path}: {vector} is {text}")
        found[name] = value
    return found


PD_COLUMNS = ["supply", "leak_vgn", "leak_vgp", "leak_vbp", "leak_gc_up", "leak_gc_feed", "leak_gc_dn"]


# power-down block awake, its inputs held where the other blocks put them
def pd_deck(header, netlist, ref, vgp, gates):
    supply = ref["supply"]
    lines = head("pd_startup", header, netlist)
    sources = [("vgn", ref["vgn"]), ("vbp", ref["vbp"]), ("vgp", vgp)]
    sources += [(name, gates[name]) for name in ("gc_up", "gc_feed", "gc_dn")]
    for name, values in sources:
        lines += table(name, f"{name}_source", supply, values)
        lines.append(f"v{name} {name}_source {name} 0")
    lines += ["vpd pd 0 0", "vclk clk 0 0", "vgc_trim gc_trim gc_dn 0",
              "xa vdd 0 vgn pd pd_b gc_feed gc_dn gc_up vgp vbp leg_top gc_trim clk clk_gated pd_startup"]
    vectors = ["let supply = v(vdd)"] + [f"let leak_{name} = i(v{name})" for name, _ in sources]
    lines.append(control([supply_sweep(), *vectors, "wrdata pd.txt " + " ".join(PD_COLUMNS)]))
    return "\n".join(lines)


MACRO_COLUMNS = ["supply", "err_up", "err_dn", "err_5u", "err_2u5"]


# whole macro over the supply sweep, as the supply bench runs it
def macro_deck(header, netlist):
    lines = [
        "model transistor sweep: alertbias",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cir' / 'up_mirror.sp'}",
        f".include {ROOT / 'cir' / 'trim_dac.sp'}",
        f".include {ROOT / 'cir' / 'alertbias.sp'}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        f".include {ROOT / 'benches' / 'trim_static.sp'}",
        "vdd vdd 0 {vdd}",
        "vpd pd_drive 0 0",
        "vclk clk_drive 0 0",
        "vrst rst_drive 0 {vdd}",
        "vwe we_drive 0 0",
        "vcode code 0 12",
        "xpins vdd code code0 code1 code2 code3 code4 code_pins",
        "xbench vdd pd_drive clk_drive rst_drive we_drive code0 code1 code2 code3 code4 loaded_macro",
    ]
    lines.append(control([
        supply_sweep(),
        "let supply = v(vdd)",
        "let err_up = i(v.xbench.viup) / i(v.xbench.viref) - 1",
        "let err_dn = i(v.xbench.vidn) / i(v.xbench.viref) - 1",
        "let err_5u = 2 * i(v.xbench.vi5u) / i(v.xbench.viref) - 1",
        "let err_2u5 = 4 * i(v.xbench.vi2u5) / i(v.xbench.viref) - 1",
        "wrdata macro.txt " + " ".join(MACRO_COLUMNS),
    ]))
    return "\n".join(lines)


SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def run(deck, folder, name, timeout=300):
    """Run one deck with ngspice in batch and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    print(f"model: running {name}", flush=True, file=sys.stderr)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BlockError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"ngspice ran out of time on {name}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, name)
    if result.returncode != 0:
        raise BlockError(f"ngspice exited with {result.returncode} on {name}")
    return log


def check_log(log, name):
    for line in log.splitlines():
        if FAILURE.search(line):
            raise BlockError(f"{name}: {line.strip()}")


def scalars(log, names, source):
    """Figures echoed by a block run, every one of them finite."""
    return require(parse(log, source), names, source)


def sweep(path, names):
    """Columns of a block run over the supply sweep."""
    data = read_table(path, names)
    return checked(data, names, SUPPLY_POINTS, path)


def checked(data, names, points, path):
    for name in names:
        column = data[name]
        if len(column) != points:
            raise BlockError(f"{path}: {name} has {len(column)} points, expected {points}")
        if not np.all(np.isfinite(column)):
            raise BlockError(f"{path}: {name} holds a value that is not finite")
    supply = data["supply"].reshape(-1)
    expected = np.round(np.arange(SUPPLY_POINTS) * SUPPLY[2] + SUPPLY[0], 6)
    found = np.unique(np.round(supply, 6))
    if len(found) != SUPPLY_POINTS or np.abs(found - expected).max() > 1e-6:
        raise BlockError(f"{path}: supply points are not the sweep from {SUPPLY[0]} V to {SUPPLY[1]} V")
    return {name: np.asarray(data[name]) for name in names}
