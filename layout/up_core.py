#!/usr/bin/env python3
# up_core layout

import argparse
import os
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from alertbias import wiring  # noqa: E402

# side of the square compensation MIM, um
MIM_SIDE = 28.0

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
PIN_LAYERS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
TEXT_LAYERS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut pitch and the enclosure kept around a cut array
CUTS = {
    "licon": (0.17, 0.34, 0.0), "mcon": (0.17, 0.36, 0.06), "via1": (0.15, 0.32, 0.085),
    "via2": (0.20, 0.40, 0.085), "via3": (0.20, 0.40, 0.09),
}
SD = 0.29          # source and drain length, as the schematic's AD = W x 0.29 um
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Box:
    def __init__(self, x1, y1, x2, y2):
        self.x1, self.x2 = sorted((snap(x1), snap(x2)))
        self.y1, self.y2 = sorted((snap(y1), snap(y2)))

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def overlap(self, other):
        x1, y1 = max(self.x1, other.x1), max(self.y1, other.y1)
        x2, y2 = min(self.x2, other.x2), min(self.y2, other.y2)
        if x1 >= x2 or y1 >= y2:
            raise ValueError(f"no overlap of {self} and {other}")
        return Box(x1, y1, x2, y2)

    def __repr__(self):
        return f"Box({self.x1}, {self.y1}, {self.x2}, {self.y2})"


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x1, y1=None, x2=None, y2=None):
        box = x1 if isinstance(x1, Box) else Box(x1, y1, x2, y2)
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((box.x1, box.y1), (box.x2, box.y2), layer=number, datatype=datatype))
        return box

    def cuts(self, kind, region):
        """Fill a region with cuts, keeping the cut's enclosure inside it; returns the count."""
        size, pitch, margin = CUTS[kind]
        inner = region.grow(-margin)
        counts = []
        starts = []
        for low, high in ((inner.x1, inner.x2), (inner.y1, inner.y2)):
            length = round((high - low) * 1000)
            size_nm, pitch_nm = round(size * 1000), round(pitch * 1000)
            if length < size_nm:
                raise ValueError(f"{kind} does not fit in {region}")
            count = (length - size_nm) // pitch_nm + 1
            span = (count - 1) * pitch_nm + size_nm
            counts.append(count)
            starts.append(low + ((length - span) // 2 // 5 * 5) / 1000)
        for i in range(counts[0]):
            for j in range(counts[1]):
                x = starts[0] + i * pitch
                y = starts[1] + j * pitch
                self.box(kind, x, y, x + size, y + size)
        return counts[0] * counts[1]

    def via(self, kind, lower, upper, region):
        """Cuts of kind where the lower and upper boxes overlap within region."""
        return self.cuts(kind, lower.overlap(upper).overlap(region))

    def label(self, layer, name, x, y, pin_box):
        self.box_on(PIN_LAYERS[layer], pin_box)
        for layers in (PIN_LAYERS[layer], TEXT_LAYERS[layer]):
            self.cell.add(gdstk.Label(name, (snap(x), snap(y)), layer=layers[0], texttype=layers[1]))

    def box_on(self, layer_pair, box):
        self.cell.add(gdstk.rectangle((box.x1, box.y1), (box.x2, box.y2), layer=layer_pair[0], datatype=layer_pair[1]))


class Mos:
    """A MOS of nf fingers along x, S and D strips alternating, drawn in local coordinates.

    Local y runs from 0 to w across the diffusion; flip turns it downwards in the
    cell. Each gate group is joined by a poly bar on its side ('top' is local y > w)
    and contacted there.
    """

    def __init__(self, drawing, x0, y0, w, l, nf, kind, lvt=False, groups=None, flip=False, pad_out=0.0):
        self.d, self.x0, self.y0, self.w, self.l, self.nf, self.flip = drawing, x0, y0, w, l, nf, flip
        self.strips = []
        self.heads = []
        groups = groups or [(list(range(nf)), "top")]
        length = nf * l + (nf + 1) * SD

        # draw the diffusion and implants
        self.diff = self.rect("diff", 0, 0, length, w)
        self.rect("psdm" if kind == "p" else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
        if lvt:
            self.rect("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)

        # contact the source and drain strips
        for i in range(nf + 1):
            x = i * (l + SD)
            across = (x + SD / 2 - 0.085, x + SD / 2 + 0.085)
            licon = cut_line(self.rect, "licon", 0.06, w - 0.06, across, vertical=True)
            self.rect("li", across[0], licon[0] - 0.08, across[1], licon[1] + 0.08)
            mcon = cut_line(self.rect, "mcon", licon[0], licon[1], across, vertical=True)
            self.strips.append(self.rect("met1", x + SD / 2 - 0.16, mcon[0] - 0.06, x + SD / 2 + 0.16, mcon[1] + 0.06))

        # draw the gates, each group joined and contacted on a poly bar
        for fingers, side in groups:
            sign = 1 if side == "top" else -1
            edge = w if side == "top" else 0.0
            at = lambda offset: edge + sign * offset
            for i in fingers:
                x = SD + i * (l + SD)
                self.rect("poly", x, at(0.55) if side == "bottom" else -0.13,
                          x + l, at(0.55) if side == "top" else w + 0.13)
            bar_x1 = SD + min(fingers) * (l + SD)
            bar_x2 = SD + max(fingers) * (l + SD) + l
            self.rect("poly", bar_x1, at(0.15), bar_x2, at(0.55))
            licon = cut_line(self.rect, "licon", bar_x1 + 0.05, bar_x2 - 0.05, (at(0.30), at(0.47)))
            self.rect("npc", licon[0] - 0.1, at(0.20), licon[1] + 0.1, at(0.57))
            self.rect("li", licon[0] - 0.08, at(0.25), licon[1] + 0.08, at(0.52))
            mcon = cut_line(self.rect, "mcon", licon[0] - 0.08, licon[1] + 0.08, (at(0.30), at(0.47)))
            pad_x1, pad_x2 = mcon[0] - 0.06, mcon[1] + 0.06
            if pad_x2 - pad_x1 < 0.4:
                pad_x1, pad_x2 = (pad_x1 + pad_x2) / 2 - 0.2, (pad_x1 + pad_x2) / 2 + 0.2
            self.heads.append(self.rect("met1", pad_x1, at(0.24), pad_x2, at(0.53 + pad_out)))

    def gy(self, y):
        return self.y0 - y if self.flip else self.y0 + y

    def rect(self, layer, x1, y1, x2, y2):
        return self.d.box(layer, self.x0 + x1, self.gy(y1), self.x0 + x2, self.gy(y2))

    @property
    def licons_per_strip(self):
        return int((round((self.w - 0.12) * 1000) - 170) // 340) + 1

    @property
    def mcons_per_strip(self):
        licon_span = (self.licons_per_strip - 1) * 0.34 + 0.17
        return int((round(licon_span * 1000) - 170) // 360) + 1


def cut_line(rect, kind, low, high, across, vertical=False):
    """A line of cuts centred between low and high, drawn with rect; returns its extent."""
    size, pitch, _ = CUTS[kind]
    count = (round((high - low) * 1000) - round(size * 1000)) // round(pitch * 1000) + 1
    if count < 1:
        raise ValueError(f"no {kind} fits between {low} and {high}")
    span = (count - 1) * pitch + size
    start = snap(low + (high - low - span) / 2)
    for k in range(count):
        a, b = start + k * pitch, start + k * pitch + size
        if vertical:
            rect(kind, across[0], a, across[1], b)
        else:
            rect(kind, a, across[0], b, across[1])
    return start, start + span


def tap(d, x1, y1, x2, y2, kind):
    """A contacted tap; returns its li strip."""
    body = d.box("tap", x1, y1, x2, y2)
    d.box("nsdm" if kind == "n" else "psdm", body.grow(0.125))
    if body.x2 - body.x1 > body.y2 - body.y1:
        across = (body.cy - 0.085, body.cy + 0.085)
        span = cut_line(d.box, "licon", x1 + 0.12, x2 - 0.12, across)
        return d.box("li", span[0] - 0.08, across[0], span[1] + 0.08, across[1])
    across = (body.cx - 0.085, body.cx + 0.085)
    span = cut_line(d.box, "licon", y1 + 0.12, y2 - 0.12, across, vertical=True)
    return d.box("li", across[0], span[0] - 0.08, across[1], span[1] + 0.08)


def tap_bar(d, li, x1, x2):
    """Metal1 over a horizontal tap's li strip from x1 to x2, contacted where they meet."""
    bar = d.box("met1", x1, li.cy - 0.16, x2, li.cy + 0.16)
    cut_line(d.box, "mcon", max(x1, li.x1) + 0.06, min(x2, li.x2) - 0.06, (li.y1, li.y2))
    return bar


def build():
    d = Drawing("up_core")
    straps = []

    # place the matched array in two rows, D A B B A D over D B A A B D
    x0, pitch = 5.0, 21.38
    w_unit, l_unit = 21.0, 20.0
    y_bottom_row, y_top_row = 0.0, 5.0
    rows = (("top", y_top_row, False, "DABBAD"), ("bottom", y_bottom_row, True, "DBAABD"))
    units = {}
    for row, y0, flip, pattern in rows:
        for col, letter in enumerate(pattern):
            unit = Mos(d, x0 + col * pitch, y0, w_unit, l_unit, 1, "p", lvt=True, flip=flip, pad_out=1.1)
            units[row, col] = (letter, unit)
    x_right = x0 + 5 * pitch + (l_unit + 2 * SD)

    # run the drain and gate lines of each row out to the trunks
    sign = {"top": 1, "bottom": -1}
    base = {"top": y_top_row, "bottom": y_bottom_row}
    line_span = {"vdp_ref": (12.0, 13.5), "vd_up": (15.0, 16.5), "vgp": (w_unit + 0.75, w_unit + 1.55)}
    xc, yc = x_right + 10.5, y_top_row
    x_trunk = xc + 5.5
    trunk_x = {"vgp": x_trunk, "vdp_ref": x_trunk + 2.2, "vd_up": x_trunk + 4.4, "pd_b": x_trunk + 6.6}
    lines = {}
    for row in ("top", "bottom"):
        for net, (low, high) in line_span.items():
            lines[net, row] = d.box("met2", x0, base[row] + sign[row] * low,
                                    trunk_x[net] + 0.6, base[row] + sign[row] * high)

    # lay the vdd bus between the rows, fed from its left end
    x_vdd = 2.0
    bus = d.box("met2", x_vdd - 1.0, y_bottom_row + 0.5, x_right, y_top_row - 0.5)

    # wire each unit
    group_of = {"A": "ref", "B": "mirror", "D": "dummy"}
    drain_net = {"A": "vdp_ref", "B": "vd_up"}
    strap_width = 1.0
    for (row, col), (letter, unit) in units.items():
        source, drain, head = unit.strips[0], unit.strips[1], unit.heads[0]

        # strap the source onto the bus, the same way for every unit
        s, edge = sign[row], base[row]
        strap = d.box("met1", source.cx - strap_width / 2, edge + s * 0.6,
                      source.cx + strap_width / 2, edge - s * 1.5)
        landing = Box(strap.x1, edge - s * 1.5, strap.x2, edge - s * 0.5)
        via1 = d.via("via1", strap, bus, landing)
        # Squares are counted from the middle of the landing to the strap's far end.
        squares = round(max(abs(strap.y1 - landing.cy), abs(strap.y2 - landing.cy)) / (strap.x2 - strap.x1), 6)
        straps.append(wiring.Strap(x=round(source.cx, 3), group=group_of[letter], squares=squares, via1=via1,
                                   mcon=unit.mcons_per_strip, licon=unit.licons_per_strip))

        if letter == "D":
            # tie the dummy's source, drain and gate to vdd at the head
            for strip in (source, drain):
                d.box("met1", strip.x1, strip.cy, strip.x2, head.cy)
            continue
        d.via("via1", drain, lines[drain_net[letter], row], drain)
        d.via("via1", head, lines["vgp", row], head)

    # tap the well between, above and below the rows; the middle tap is fed from the bus
    tap_x1, tap_x2 = x0 - 0.6, x_right + 7.0
    middle = tap(d, tap_x1, y_bottom_row + 2.25, tap_x2, y_bottom_row + 2.75, "n")
    for col in range(6):
        x = x0 + col * pitch + 10.0
        pad = d.box("met1", x, middle.cy - 0.16, x + 0.6, middle.cy + 0.16)
        cut_line(d.box, "mcon", pad.x1 + 0.06, pad.x2 - 0.06, (middle.y1, middle.y2))
        d.via("via1", pad, bus, pad)
    top_tap = tap(d, tap_x1, y_top_row + w_unit + 2.15, tap_x2, y_top_row + w_unit + 2.65, "n")
    bottom_tap = tap(d, tap_x1, y_bottom_row - w_unit - 2.65, tap_x2, y_bottom_row - w_unit - 2.15, "n")
    top_bar = tap_bar(d, top_tap, x_vdd - 1.0, tap_x2)
    bottom_bar = tap_bar(d, bottom_tap, x_vdd - 1.0, tap_x2)
    d.box("nwell", x0 - 1.0, y_bottom_row - w_unit - 3.0, x_right + 7.5, y_top_row + w_unit + 3.0)

    # place the self-cascodes on the top row's lines, gate and drain joined at the head
    cascode_self = Mos(d, x_right + 2.0, y_top_row + 5.0, 10.0, 0.5, 4, "p", lvt=True, pad_out=7.1)
    for i in (0, 2, 4):
        d.via("via1", cascode_self.strips[i], lines["vdp_ref", "top"], cascode_self.strips[i])
    for i in (1, 3):
        strip = cascode_self.strips[i]
        d.box("met1", strip.x1, strip.cy, strip.x2, cascode_self.heads[0].y1 + 0.1)
    d.via("via1", cascode_self.heads[0], lines["vgp", "top"], cascode_self.heads[0])

    # place the sleep tie on the bottom row's vd_up line, its drain out to leg_top
    tie = Mos(d, x_right + 2.2, y_bottom_row - 16.3, 1.0, 1.0, 1, "p", pad_out=0.87)
    d.via("via1", tie.strips[0], lines["vd_up", "bottom"], tie.strips[0])
    leg_top = d.box("met2", tie.strips[1].x1, y_bottom_row - 19.4, trunk_x["pd_b"] + 3.0, y_bottom_row - 18.6)
    tie_drain = d.box("met1", tie.strips[1].x1, tie.strips[1].cy, tie.strips[1].x2, leg_top.y1 - 0.05)
    d.via("via1", tie_drain, leg_top, tie_drain)
    stubs = {"pd_b tie": d.box("met2", tie.heads[0].x1, tie.heads[0].y2 - 0.7, trunk_x["pd_b"] + 0.6,
                               tie.heads[0].y2)}
    d.via("via1", tie.heads[0], stubs["pd_b tie"], tie.heads[0])

    # place the output cascodes in their own n-well on vd_up, right of the main well
    # The well is taller than the 15 um latch-up reach of one tap row, so it has a side tap too.
    cascode = Mos(d, xc, yc, 20.0, 0.35, 4, "p", lvt=True, pad_out=1.0)
    cascode_tap = tap(d, xc - 1.2, yc - 1.25, xc + 2.85, yc - 0.75, "n")
    side_tap = tap(d, xc - 1.2, yc - 0.75, xc - 0.7, yc + 19.8, "n")
    d.box("li", side_tap.x1, cascode_tap.y1, side_tap.x2, side_tap.y1 + 0.1)
    cascode_bar = tap_bar(d, cascode_tap, xc - 1.2, xc + 2.85)
    d.box("nwell", xc - 1.6, yc - 1.7, xc + 3.45, yc + 20.3)
    iout_track = d.box("met2", xc - 0.5, yc + 5.0, xc + 3.5, yc + 6.5)
    gc_stub = d.box("met2", cascode.heads[0].x1, yc + 20.7, xc + 3.5, yc + 21.5)
    for i in (0, 2, 4):
        strip = cascode.strips[i]
        d.box("met1", strip.x1, cascode_bar.cy, strip.x2, strip.cy)
        d.via("via1", strip, lines["vd_up", "top"], strip)
    for i in (1, 3):
        d.via("via1", cascode.strips[i], iout_track, cascode.strips[i])
    d.via("via1", cascode.heads[0], gc_stub, cascode.heads[0])

    # place the amplifier loads, four fingers on udiode, sources down to their own n-tap
    y_loads = y_bottom_row - w_unit - 24.0
    loads = Mos(d, x0, y_loads, 20.0, 8.0, 4, "p", lvt=True)
    lower_tap = tap(d, x0 - 0.6, y_loads - 1.25, x0 + 34.2, y_loads - 0.75, "n")
    lower_bar = tap_bar(d, lower_tap, x_vdd - 1.0, x0 + 34.2)
    d.box("nwell", x0 - 1.0, y_loads - 1.6, x0 + 34.6, y_bottom_row - w_unit - 2.9)
    for i in (0, 2, 4):
        strip = loads.strips[i]
        d.box("met1", strip.x1, lower_bar.cy, strip.x2, strip.cy)
    d.box("met1", loads.strips[1].x1, loads.strips[1].cy, loads.strips[1].x2, loads.heads[0].cy)
    udiode_track = d.box("met2", x0 - 0.455, y_loads + 13.0, loads.strips[1].x2, y_loads + 14.5)
    d.via("via1", loads.strips[1], udiode_track, loads.strips[1])

    # join the tap bars on the left vdd trunk
    vdd_trunk = d.box("met2", x_vdd - 1.0, lower_bar.y1, x_vdd + 1.0, top_bar.y2)
    for bar in (top_bar, bottom_bar, lower_bar):
        d.via("via1", bar, vdd_trunk, bar)

    # place the p-tap and the NMOS row: input pair, tail switch, tail units
    y_nmos = y_loads - 3.5
    p_tap = tap(d, x0 - 0.6, y_nmos + 0.95, x0 + 62.0, y_nmos + 1.45, "p")
    vss_bar = tap_bar(d, p_tap, x0 - 0.6, x0 + 62.0)
    pair = Mos(d, x0, y_nmos - 7.0, 7.0, 7.0, 2, "n", groups=[([0], "bottom"), ([1], "bottom")])
    switch = Mos(d, x0 + 17.0, y_nmos - 2.0, 2.0, 0.5, 1, "n", groups=[([0], "bottom")])
    tails = Mos(d, x0 + 20.0, y_nmos - 5.0, 5.0, 20.0, 2, "n", groups=[([0, 1], "bottom")])
    for i in (0, 2):
        strip = tails.strips[i]
        d.box("met1", strip.x1, strip.cy, strip.x2, vss_bar.cy)
    utail = d.box("met2", pair.strips[1].x1, y_nmos - 1.6, switch.strips[0].x2, y_nmos - 0.8)
    utail_n = d.box("met2", switch.strips[1].x1, y_nmos - 1.6, tails.strips[1].x2, y_nmos - 0.8)
    for strip, track in ((pair.strips[1], utail), (switch.strips[0], utail),
                         (switch.strips[1], utail_n), (tails.strips[1], utail_n)):
        d.via("via1", strip, track, strip)

    # run the NMOS gate stubs under the row out to the trunks
    y_stub = y_nmos - 7.0
    stub_span = {"vdp_ref": (1.5, 0.9), "vd_up": (2.3, 1.7), "pd_b": (3.1, 2.5)}
    for net, head in (("vdp_ref", pair.heads[0]), ("vd_up", pair.heads[1]), ("pd_b", switch.heads[0])):
        low, high = stub_span[net]
        stub = d.box("met2", head.x1, y_stub - low, trunk_x[net] + 0.6, y_stub - high)
        reach = d.box("met1", head.cx - 0.2, head.y2, head.cx + 0.2, stub.y1)
        d.via("via1", reach, stub, reach)
        stubs[net] = stub

    # lift udiode and ga_up from the pair's drains on metal3
    xm, ym = 72.0, y_nmos - 11.0
    island = Box(xm - 2.4, y_loads + 5.8, xm - 1.4, y_loads + 7.7)
    ga_up_track = d.box("met2", pair.strips[2].cx - 0.6, y_loads + 6.0, island.x2, y_loads + 7.5)
    d.via("via1", loads.strips[3], ga_up_track, loads.strips[3])
    for strip, track in ((pair.strips[0], udiode_track), (pair.strips[2], ga_up_track)):
        pad = d.box("met2", strip.cx - 0.6, y_nmos - 5.4, strip.cx + 0.6, y_nmos - 4.2)
        d.via("via1", strip, pad, pad)
        jumper = d.box("met3", pad.x1, pad.y1, pad.x2, track.y2)
        d.via("via2", pad, jumper, pad)
        d.via("via2", track, jumper, track)

    # draw the compensation MIM, top plate on ga_up through metal4, bottom plate on vdd
    # The ga_up island keeps the 1.34 um from the MIM that unrelated metal3 needs.
    plate = d.box("met3", xm, ym, xm + MIM_SIDE + 0.28 + 2.6, ym + MIM_SIDE + 0.28)
    capm = d.box("capm", xm + 0.14, ym + 0.14, xm + 0.14 + MIM_SIDE, ym + 0.14 + MIM_SIDE)
    d.box("met4", capm)
    d.cuts("via3", capm.grow(-0.3))
    d.box("met3", island)
    d.via("via2", ga_up_track, island, island)
    bridge = d.box("met4", island.x1, island.y1, capm.x1 + 1.0, island.y2)
    d.via("via3", island, bridge, island)
    vdd_line = d.box("met2", x_vdd - 1.0, lower_bar.cy - 0.3, plate.x2, lower_bar.cy + 0.3)
    d.via("via2", vdd_line, plate, Box(capm.x2 + 0.5, vdd_line.y1, plate.x2, vdd_line.y2))

    # join the lines on the metal3 trunks
    ends = {
        "vgp": [lines["vgp", "top"], lines["vgp", "bottom"]],
        "vdp_ref": [lines["vdp_ref", "top"], lines["vdp_ref", "bottom"], stubs["vdp_ref"]],
        "vd_up": [lines["vd_up", "top"], lines["vd_up", "bottom"], stubs["vd_up"]],
        "pd_b": [stubs["pd_b tie"], stubs["pd_b"]],
    }
    trunks = {}
    for net, joined in ends.items():
        trunk = d.box("met3", trunk_x[net] - 0.6, min(b.y1 for b in joined), trunk_x[net] + 0.6,
                      max(b.y2 for b in joined))
        for line in joined:
            d.via("via2", line, trunk, line)
        trunks[net] = trunk

    # label the ports
    d.label("met2", "vdd", x_vdd, bus.cy, Box(x_vdd - 1.0, bus.y1, x_vdd + 1.0, bus.y2))
    d.label("met1", "vss", vss_bar.x1 + 1.0, vss_bar.cy, Box(vss_bar.x1, vss_bar.y1, vss_bar.x1 + 2.0, vss_bar.y2))
    d.label("met1", "vgn", tails.heads[0].cx, tails.heads[0].cy, tails.heads[0])
    for net in ("vgp", "pd_b"):
        t = trunks[net]
        d.label("met3", net, t.cx, t.y2 - 1.0, Box(t.x1, t.y2 - 2.0, t.x2, t.y2))
    d.label("met2", "ga_up", island.x1 - 2.0, ga_up_track.cy,
            Box(island.x1 - 3.0, ga_up_track.y1, island.x1 - 1.0, ga_up_track.y2))
    d.label("met2", "gc_up", gc_stub.x2 - 1.0, gc_stub.cy, Box(gc_stub.x2 - 2.0, gc_stub.y1, gc_stub.x2, gc_stub.y2))
    d.label("met2", "iout_up", iout_track.x2 - 1.0, iout_track.cy,
            Box(iout_track.x2 - 2.0, iout_track.y1, iout_track.x2, iout_track.y2))
    d.label("met2", "leg_top", leg_top.x2 - 1.0, leg_top.cy, Box(leg_top.x2 - 2.0, leg_top.y1, leg_top.x2, leg_top.y2))

    return d, straps, {"pin_x": x_vdd, "bus_width": bus.y2 - bus.y1}


def write_png(d, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon

    colours = {(64, 20): "#d8d8a0", (65, 20): "#60b060", (65, 44): "#a0d0a0", (66, 20): "#d04040",
               (68, 20): "#4060d0", (69, 20): "#c060c0", (70, 20): "#40b0b0", (71, 20): "#e0a040",
               (89, 44): "#806040"}
    figure, axes = plt.subplots(figsize=(7, 6), dpi=110)
    for polygon in d.cell.polygons:
        key = (polygon.layer, polygon.datatype)
        if key in colours:
            axes.add_patch(Polygon(polygon.points, closed=True, facecolor=colours[key], edgecolor="none", alpha=0.45))
    (x1, y1), (x2, y2) = d.cell.bounding_box()
    axes.set_xlim(x1, x2)
    axes.set_ylim(y1, y2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("up_core, drawn by layout/up_core.py (make layout)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def same_geometry(d, gds_path):
    """The GDS on disk holds the same shapes as the drawing."""
    def shapes(cell):
        return sorted((p.layer, p.datatype, tuple(round(v, 3) for v in p.bounding_box()[0] + p.bounding_box()[1]))
                      for p in cell.polygons)
    library = gdstk.read_gds(gds_path)
    cells = [cell for cell in library.top_level() if cell.name == d.cell.name]
    return len(cells) == 1 and shapes(cells[0]) == shapes(d.cell)


def main(argv=None):
    parser = argparse.ArgumentParser(description="draw up_core")
    parser.add_argument("--wiring", action="store_true", help="print the source wiring figures only")
    parser.add_argument("--gds", default="build/gds/up_core.gds")
    parser.add_argument("--png", default="doc/up_core_layout.png")
    args = parser.parse_args(argv)

    d, straps, bus = build()

    if args.wiring:
        # the figures hold only for the layout and the circuit under sign-off
        if not Path(args.gds).is_file() or not same_geometry(d, args.gds):
            print(f"{args.gds} is missing or is not the layout that this script draws; run make layout")
            return 1
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if netlist:
            drains = wiring.unit_groups(netlist)
            expected = {"vdp_ref": sum(s.group == "ref" for s in straps), "vd_up": sum(s.group == "mirror" for s in straps)}
            if drains != expected:
                print(f"the extracted units by drain are {drains}, the straps assume {expected}")
                return 1
            print(f"extracted units by drain: {drains}")
        tech = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech"
        corners = wiring.read_corners(tech)
        figures = wiring.source_figures(bus["pin_x"], bus["bus_width"], straps, corners)
        print(f"source wiring at the {figures['corner']} extraction corner of the tech file")
        for name in ("r_source_ref_ohm", "r_source_mirror_ohm", "dr_source_ohm", "source_error_pct"):
            print(f"{name} = {figures[name]:.6f}")
        return 0

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(d.cell)
    Path(args.gds).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.gds)
    print(f"wrote {args.gds}")
    if args.png:
        write_png(d, args.png)
        print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
