"""Matched device groups of the netlist under simulation"""

import re
from dataclasses import dataclass

from model.equations import PELGROM, ModelError, quadrature, threshold_sigma

SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
PARAMETER = re.compile(r"^(\w+)=(\S+)$")


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float
    line: str = ""

    def touches(self, net):
        return net in (self.drain, self.source)

    @property
    def sigma(self):
        return threshold_sigma(self.model, self.width * self.length)


def read(text):
    """MOS devices of each subcircuit, by cell name."""
    cells, cell, lines = {}, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for number, line in enumerate(lines, start=1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = SUBCKT.match(line)
        if match:
            cell = match.group(1)
            cells[cell] = []
            continue
        if ENDS.match(line):
            cell = None
            continue
        fields = line.split()
        if cell is None or not fields[0].lower().startswith("x") or len(fields) < 6:
            continue
        if fields[5] not in PELGROM:
            continue
        values = {}
        for field in fields[6:]:
            match = PARAMETER.match(field)
            if not match:
                raise ModelError(f"netlist line {number}: parameter {field!r} not understood")
            values[match.group(1).lower()] = match.group(2)
        try:
            width, length = float(values["w"]), float(values["l"])
        except (KeyError, ValueError):
            raise ModelError(f"netlist line {number}: {fields[0]} has no numeric w and l") from None
        cells[cell].append(Device(fields[0], *fields[1:6], width, length, line))
    return cells


def group(cells, cell, gate, nets, exclude_gate=None, every=True):
    """Devices of a cell on one gate (or any gate but one) whose drain and source touch
    every net of nets (or, with every false, any of them)."""
    if cell not in cells:
        raise ModelError(f"the netlist holds no subcircuit {cell}")
    match = all if every else any
    found = [device for device in cells[cell]
             if (gate is None or device.gate == gate) and device.gate != exclude_gate
             and match(device.touches(net) for net in nets)]
    models = {device.model for device in found}
    if not found or len(models) != 1:
        raise ModelError(f"{cell}: no single group of devices on {gate or 'any gate'} at {', '.join(nets)}")
    return found


def group_sigma(devices):
    """sigma(VT) of a group that shares one gate, drain and source."""
    return threshold_sigma(devices[0].model, sum(d.width * d.length for d in devices))


def pair_sigma(devices, side):
    """sigma of the VT difference of a matched pair, its two halves told apart by side(device).

    A drawn half can be several fingers, so each half is taken as a group.
    """
    halves = {}
    for device in devices:
        halves.setdefault(side(device), []).append(device)
    if len(halves) != 2:
        raise ModelError(f"a pair of {len(halves)} halves ({', '.join(map(str, halves))})")
    return quadrature(*(group_sigma(half) for half in halves.values()))


def matched_groups(text):
    """sigma(VT) of every matched group and pair that the model uses, in volts."""
    cells = read(text)
    sigma = {
        "ref": group_sigma(group(cells, "ref_cell", "vgn", ("vdn_ref", "vss"))),
        "feed": group_sigma(group(cells, "up_feed", "vgn", ("vd_feed", "vss"))),
        "dn": group_sigma(group(cells, "div_array", "vgn", ("vd_dn", "vss"))),
        "5u": group_sigma(group(cells, "div_array", "vgn", ("vd_5u", "vss"))),
        "2u5": group_sigma(group(cells, "div_array", "vgn", ("vd_2u5", "vss"))),
        "pref": group_sigma(group(cells, "up_core", "vgp", ("vdp_ref", "vdd"))),
        "pmir": group_sigma(group(cells, "up_core", "vgp", ("vd_up", "vdd"))),
    }

    # amplifier pairs by their tail node, loads by their diode node
    amplifiers = {"feed": ("up_feed", "ftail", "vbp", "fdiode"),
                  "dn": ("dn_loop", "tail", "vbp", "mirror"),
                  "up": ("up_core", "utail", "pd_b", "udiode")}
    for name, (cell, tail, bias, diode) in amplifiers.items():
        pair = group(cells, cell, None, (tail,), exclude_gate=bias)
        sigma[f"{name}_pair"] = pair_sigma(pair, lambda device: device.gate)
        load = group(cells, cell, diode, ("vdd", "vss"), every=False)
        sigma[f"{name}_load"] = pair_sigma(load, lambda device: device.drain if device.source in ("vdd", "vss")
                                           else device.source)
    return sigma


def trim_groups(text):
    """Units of the trim DAC and of the reference for the DAC's mismatch run, and the offset sigma
    parts of its loop."""
    cells = read(text)
    pair = group(cells, "trim_loop", None, ("tail",), exclude_gate="vbp")
    load = group(cells, "trim_loop", "mirror", ("vdd", "vss"), every=False)
    return {
        "units": group(cells, "trim_array", "vgn", ()),
        "reference": group(cells, "ref_cell", "vgn", ("vdn_ref", "vss")),
        "trim_pair": pair_sigma(pair, lambda device: device.gate),
        "trim_load": pair_sigma(load, lambda device: device.drain if device.source in ("vdd", "vss")
                                else device.source),
    }
