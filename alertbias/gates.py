"""Gate netlist from Yosys as a SPICE subcircuit of the kit's cells"""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_SPICE = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUPPLIES = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}
CONSTANTS = {"0": "vss", "1": "vdd"}
IDENTIFIER = r"(?:\\\S+|[A-Za-z_][\w$]*)"


class NetlistError(ValueError):
    pass


def cell_ports(text):
    """Port order of every subcircuit in the kit's SPICE."""
    text = re.sub(r"\n\+", " ", text)
    return {match[1]: match[2].split() for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)", text)}


def empty_cells(text):
    """Subcircuits of the kit's SPICE that hold no device, such as tap and fill cells."""
    text = re.sub(r"\n\+", " ", text)
    empty = set()
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", text):
        body = [line for line in match[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]
        if not body:
            empty.add(match[1])
    return empty


def output_pins(text):
    """Output pins of every cell in a Liberty file."""
    outputs = {}
    cells = list(re.finditer(r"(?m)^\s*cell\s*\(\s*\"?([^\")\s]+)\"?\s*\)", text))
    for number, cell in enumerate(cells):
        end = cells[number + 1].start() if number + 1 < len(cells) else len(text)
        pins = outputs.setdefault(cell[1], set())
        for pin in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\bdirection\s*:\s*\"?(\w+)",
                               text[cell.end():end], flags=re.S):
            if pin[3] == "output" and "pin" not in re.findall(r"\bpin\b", pin[2]):
                pins.add(pin[1])
    return outputs


def _plain(name):
    return re.sub(r"\W", "_", name.lstrip("\\"))


def _node(name, index, ports):
    """SPICE node of one bit: trim_code[0] is trim_code0 at a port, n_code_0 inside."""
    plain = _plain(name)
    if index is None:
        return plain if name in ports else f"n_{plain}"
    return f"{plain}{index}" if name in ports else f"n_{plain}_{index}"


class Module:
    def __init__(self, text):
        text = re.sub(r"/\*.*?\*/|//[^\n]*", "", text, flags=re.S)
        modules = re.findall(r"(?s)\bmodule\s+(\S+?)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text)
        if len(modules) != 1:
            raise NetlistError(f"expected one module, found {len(modules)}")
        self.name, header, body = modules[0]
        self.ports = [word.strip() for word in header.split(",") if word.strip()]
        self.directions, self.ranges, self.assigns, self.cells = {}, {}, [], []
        for statement in (part.strip() for part in body.split(";")):
            if statement:
                self._read(statement)
        for port in self.ports:
            if port not in self.directions:
                raise NetlistError(f"port {port} has no direction")

    def _read(self, statement):
        statement = " ".join(statement.split())

        # Read a declaration
        match = re.fullmatch(rf"(input|output|inout|wire)\s*(?:\[(\d+):(\d+)\])?\s*({IDENTIFIER})", statement)
        if match:
            kind, high, low, name = match.groups()
            if kind != "wire":
                if kind == "inout":
                    raise NetlistError(f"inout port {name} cannot be typed")
                self.directions[name] = kind
            width = None if high is None else (int(high), int(low))
            if self.ranges.get(name, width) != width:
                raise NetlistError(f"{name} is declared with two widths")
            self.ranges[name] = width
            return

        # Read an assignment
        match = re.fullmatch(r"assign\s+(.+?)\s*=\s*(.+)", statement)
        if match:
            left, right = self.bits(match[1]), self.bits(match[2])
            if len(left) != len(right):
                raise NetlistError(f"widths differ in: {statement}")
            self.assigns += zip(left, right)
            return

        # Read a cell instance with named pins
        match = re.fullmatch(rf"({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)", statement)
        if match and (not match[3].strip() or match[3].lstrip().startswith(".")):
            pins = {}
            for pin in re.split(r",\s*(?=\.)", match[3].strip()) if match[3].strip() else []:
                found = re.fullmatch(r"\.(\w+)\s*\((.*)\)", pin.strip())
                if not found:
                    raise NetlistError(f"cannot read the pin {pin!r} of {match[2]}")
                bits = self.bits(found[2]) if found[2].strip() else [None]
                if len(bits) != 1:
                    raise NetlistError(f"pin {found[1]} of {match[2]} takes {len(bits)} bits")
                pins[found[1]] = bits[0]
            self.cells.append((match[1], match[2], pins))
            return
        raise NetlistError(f"cannot type the statement: {statement}")

    def bits(self, text):
        """The bits of an expression, most significant first, each (name, index) or a constant."""
        text = text.strip()
        if text.startswith("{") and text.endswith("}"):
            return [bit for part in _split_top(text[1:-1]) for bit in self.bits(part)]
        match = re.fullmatch(r"(\d+)'([bh])([0-9a-fA-F_xXzZ]+)", text)
        if match:
            width, base, digits = int(match[1]), match[2], match[3].replace("_", "")
            if re.search(r"[xXzZ]", digits):
                raise NetlistError(f"constant {text} holds an unknown")
            value = int(digits, 2 if base == "b" else 16)
            return [str(value >> shift & 1) for shift in reversed(range(width))]
        match = re.fullmatch(rf"({IDENTIFIER})\s*(?:\[(\d+)(?::(\d+))?\])?", text)
        if not match:
            raise NetlistError(f"cannot type the expression {text!r}")
        name, high, low = match[1], match[2], match[3]
        if name not in self.ranges:
            raise NetlistError(f"{name} is not declared")
        width = self.ranges[name]
        if high is None:
            if width is None:
                return [(name, None)]
            high, low = width
        elif width is None:
            raise NetlistError(f"{name} is a single bit, not a bus")
        high, low = int(high), int(low if low is not None else high)
        step = -1 if high >= low else 1
        return [(name, index) for index in range(high, low + step, step)]

    def port_nodes(self):
        nodes = []
        for port in self.ports:
            width = self.ranges[port]
            indices = [None] if width is None else range(min(width), max(width) + 1)
            nodes += [(port, index) for index in indices]
        return nodes


def _split_top(text):
    parts, depth, start = [], 0, 0
    for position, char in enumerate(text):
        depth += {"{": 1, "}": -1}.get(char, 0)
        if char == "," and depth == 0:
            parts.append(text[start:position])
            start = position + 1
    return parts + [text[start:]]


def subcircuit(text, kit, source="the mapped netlist", order=None, outputs=None, empty=()):
    """SPICE lines of the mapped module: one X line a cell, supplies on vdd and vss.

    order lists the module's ports in the order of the subcircuit's nodes. A pin that an
    instance leaves out floats only where outputs names it as an output of its cell,
    and cells in empty, which hold no device, are left out.
    """
    module = Module(text)
    ports = set(module.ports)
    if order is not None:
        if sorted(order) != sorted(module.ports):
            raise NetlistError(f"the port order {list(order)} does not match the ports {module.ports}")
        module.ports = list(order)

    # Join the nets of every assignment
    parent = {}

    def root(bit):
        parent.setdefault(bit, bit)
        while parent[bit] != bit:
            parent[bit] = parent[parent[bit]]
            bit = parent[bit]
        return bit

    for left, right in module.assigns:
        if left in CONSTANTS:
            raise NetlistError(f"a constant is assigned to: {right}")
        parent[root(left)] = root(right)

    # Name each group of joined bits after a constant, a port or its first bit
    members = {}
    for bit in list(parent):
        members.setdefault(root(bit), []).append(bit)
    names, ties = {}, []
    for group in members.values():
        constants = {CONSTANTS[bit] for bit in group if bit in CONSTANTS}
        outer = sorted((bit for bit in group if bit not in CONSTANTS and bit[0] in ports), key=str)
        if len(constants) > 1:
            raise NetlistError("an assignment joins vdd and vss")
        if constants:
            name = constants.pop()
        elif outer:
            name = _node(*outer[0], ports)
        else:
            name = _node(*sorted(group, key=str)[0], ports)
        for bit in group:
            names[bit] = name
        for bit in outer:
            if _node(*bit, ports) != name:
                ties.append((_node(*bit, ports), name))

    def node(bit):
        if bit in CONSTANTS:
            return CONSTANTS[bit]
        return names.get(bit) or _node(*bit, ports)

    typed = [cell for cell in module.cells if cell[0] not in empty]
    left_out = len(module.cells) - len(typed)
    lines = [f"* Generated by alertbias.gates from {source}; do not edit",
             f".subckt {module.name} vdd vss " + " ".join(_node(*bit, ports) for bit in module.port_nodes())]
    if left_out:
        lines.insert(1, f"* {left_out} cells without devices (tap, fill) are left out")

    # Type each cell in the kit's port order
    for kind, instance, pins in typed:
        if kind not in kit:
            raise NetlistError(f"{instance} is a {kind}, which the kit's SPICE does not hold")
        order = kit[kind]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{instance} ({kind}) has pins the kit's cell lacks: {unknown}")
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            elif pin in pins or pin in (outputs or {}).get(kind, ()):
                nodes.append(f"n_open_{_plain(instance)}_{pin}")
            else:
                raise NetlistError(f"pin {pin} of {instance} ({kind}) is not connected")
        lines.append(f"x{_plain(instance)} " + " ".join(nodes) + f" {kind}")

    # Tie ports that an assignment joins to another net
    # A subcircuit port cannot be renamed, so a zero-volt source joins it.
    for count, (port, name) in enumerate(ties):
        lines.append(f"vtie{count} {port} {name} 0")

    lines.append(f".ends {module.name}")
    return lines, len(typed)


def type_netlist(netlist, spice, liberty=None, order=None, skip_empty=False, source=None):
    """Read the netlist and the kit's views, and type the netlist's subcircuit."""
    spice = Path(os.path.expandvars(str(spice)))
    if not spice.is_file():
        raise NetlistError(f"no kit SPICE at {spice}")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NetlistError(f"no netlist at {netlist}")
    outputs = None
    if liberty is not None:
        liberty = Path(os.path.expandvars(str(liberty)))
        if not liberty.is_file():
            raise NetlistError(f"no Liberty at {liberty}")
        outputs = output_pins(liberty.read_text())
        if not outputs:
            raise NetlistError(f"no cells found in {liberty}")
    kit = spice.read_text()
    return subcircuit(netlist.read_text(), cell_ports(kit), source or netlist.as_posix(), order, outputs,
                      empty_cells(kit) if skip_empty else ())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys or OpenROAD")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--spice", default=KIT_SPICE, help="the kit's standard-cell SPICE")
    parser.add_argument("--liberty", help="the kit's Liberty, for a netlist that leaves unused outputs out")
    parser.add_argument("--ports", nargs="+", help="the module's ports in the subcircuit's order")
    parser.add_argument("--skip-empty", action="store_true", help="leave out cells that hold no device")
    args = parser.parse_args(argv)
    try:
        lines, count = type_netlist(args.netlist, args.spice, args.liberty, args.ports, args.skip_empty)
    except NetlistError as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text("\n".join(lines) + "\n")
    print(f"gates: {count} cells written to {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
