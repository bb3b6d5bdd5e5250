"""Saturation headroom of the loop amplifiers"""

import re
from pathlib import Path

from alertbias.measure import MeasurementError, finite

# the dc bench writes its device listing here, out of run.log, because its
# "model = ..." lines would read as a figure that is not a number
SHOW_FILE = "headroom.txt"
CELLS_FILE = "cells.spice"

# block, instance path, pair type and tail, load type, and the diode and output nets
# The pair is found by its tail and drains, not by its gates, so a miswired input
# still has its headroom printed and the error rows judge the slip.
AMPLIFIERS = {
    "up": ("up_core", "xbench.xdut.xup.xcore", "nfet", "utail", "pfet", ("udiode", "ga_up")),
    "feed": ("up_feed", "xbench.xdut.xup.xfeed", "pfet", "ftail", "nfet", ("fdiode", "ga_feed")),
    "dn": ("dn_loop", "xbench.xdut.xdnloop", "pfet", "tail", "nfet", ("mirror", "ga_dn")),
    "trim": ("trim_loop", "xbench.xdut.xtrim.xloop", "pfet", "tail", "nfet", ("mirror", "ga_trim")),
}

MOS_MODEL = re.compile(r"^sky130_fd_pr__([np]fet)_\w+$")
SHOW_DEVICE = re.compile(r"^m\.(\S+)\.m(sky130_fd_pr__\w+):$")
SHOW_VALUE = re.compile(r"^\s+(\w+)\s+(?:=\s+)?(\S+)$")


def logical_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("netlist begins with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuit_devices(text):
    """Transistors of every subcircuit, as name to a list of (instance, nodes, type, model)."""
    blocks = {}
    current = None
    for line in logical_lines(text.lower()):
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {fields[1]} opens inside {current}")
            current = fields[1]
            if current in blocks:
                raise MeasurementError(f"subcircuit {current} is defined twice")
            blocks[current] = []
        elif fields[0] == ".ends":
            current = None
        elif current is not None and fields[0].startswith("x"):
            positional = [field for field in fields[1:] if "=" not in field]
            match = MOS_MODEL.match(positional[-1]) if positional else None
            if not match:
                continue
            if len(positional) != 5:
                raise MeasurementError(f"{current}: {fields[0]} has {len(positional) - 1} nodes, not 4")
            blocks[current].append((fields[0], positional[:4], match.group(1), positional[-1]))
    return blocks


def read_show(text):
    """Operating point of every device in an altshow listing, by instance path."""
    devices = {}
    current = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        header = SHOW_DEVICE.match(line.strip().lower())
        if header:
            current = header.group(1)
            if current in devices:
                raise MeasurementError(f"line {number}: {current} is listed twice")
            devices[current] = {"model": header.group(2)}
            continue
        value = SHOW_VALUE.match(line)
        if not value or current is None:
            raise MeasurementError(f"line {number} is not part of a device listing: {line.strip()!r}")
        name, text_value = value.group(1).lower(), value.group(2)
        if name in ("vds", "vdsat"):
            devices[current][name] = finite(text_value, f"line {number}: {name} of {current}")
    if not devices:
        raise MeasurementError("the listing holds no device")
    return devices


def group(devices, kind, nets, terminals, through=None):
    """Devices of one type whose given terminals touch the nets, checked for balance.

    With through, only devices whose drain or source sits on that net count.
    """
    chosen = []
    counts = {net: 0 for net in nets}
    for instance, nodes, device_kind, model in devices:
        if device_kind != kind or (through is not None and through not in (nodes[0], nodes[2])):
            continue
        touched = {nodes[index] for index in terminals} & set(nets)
        if len(touched) > 1:
            raise MeasurementError(f"{instance} touches both {nets[0]} and {nets[1]}")
        if touched:
            counts[touched.pop()] += 1
            chosen.append((instance, model))
    empty = [net for net, count in counts.items() if count == 0]
    if empty:
        raise MeasurementError(f"no {kind} on {', '.join(empty)}")
    if len(set(counts.values())) != 1:
        raise MeasurementError(f"unequal {kind} fingers on {nets[0]} and {nets[1]}: {counts}")
    return chosen


def worst_margin(chosen, path, listing):
    """Smallest |VDS| - vdsat over a group, in mV, with the device that sets it."""
    worst = None
    for instance, model in chosen:
        key = f"{path}.{instance}"
        if key not in listing:
            raise MeasurementError(f"{key} is missing from the device listing")
        entry = listing[key]
        if entry["model"] != model:
            raise MeasurementError(f"{key} is listed as {entry['model']}, not {model}")
        for name in ("vds", "vdsat"):
            if name not in entry:
                raise MeasurementError(f"{key} has no {name} in the device listing")
        if entry["vdsat"] <= 0:
            raise MeasurementError(f"{key} has a vdsat of {entry['vdsat']}, not a magnitude")
        margin = 1e3 * (abs(entry["vds"]) - entry["vdsat"])
        if worst is None or margin < worst[0]:
            worst = (margin, instance)
    return worst


def margins(cells_text, show_text):
    """Worst saturation margin of each amplifier's pair and load, in mV.

    Returns a dict of (amplifier, "pair" or "load") to (margin, device, count).
    """
    blocks = subcircuit_devices(cells_text)
    listing = read_show(show_text)
    found = {}
    for amplifier, (block, path, pair_kind, tail, load_kind, drains) in AMPLIFIERS.items():
        if block not in blocks:
            raise MeasurementError(f"the cell list has no subcircuit {block}")
        devices = blocks[block]
        try:
            pair = group(devices, pair_kind, drains, (0, 2), through=tail)
            load = group(devices, load_kind, drains, (0, 2))
        except MeasurementError as error:
            raise MeasurementError(f"{block}: {error}") from None
        for role, chosen in (("pair", pair), ("load", load)):
            margin, device = worst_margin(chosen, path, listing)
            found[(amplifier, role)] = (margin, device, len(chosen))
    return found


def read_margins(folder):
    """Margins of one dc run folder."""
    folder = Path(folder)
    texts = []
    for name in (CELLS_FILE, SHOW_FILE):
        path = folder / name
        if not path.is_file():
            raise MeasurementError(f"no {name} at {path}")
        texts.append(path.read_text(errors="replace"))
    return margins(*texts)
