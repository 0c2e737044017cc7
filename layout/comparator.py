#!/usr/bin/env python3
"""Draws the comparator core's leaf cells from the kit's PCells into build/gds/CELL.gds."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
PCELLS = ROOT / "build/layout/pcells"
OUT = ROOT / "build/gds"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
TEXT = 25

# wiring pitch
TRACK_WIDTH = 0.22
TRACK_PITCH = 0.46
COLUMN = 0.21
VIA = 0.19
GATE_STEP = 0.5
ITEM_GAP = 0.45
GROUP_GAP = 3.5

# kick-back capacitor side (um), equal to XKP and XKN in cells/preamp.spice
KICK_CAP = 1.7


# kit devices

def make_pcell(device, **params):
    """A kit PCell made by KLayout on its own, read back as a flat gdstk cell."""
    text = json.dumps(params, sort_keys=True)
    name = device + "_" + re.sub(r"[^0-9a-z]+", "_", text.lower()).strip("_")
    path = PCELLS / f"{name}.gds"
    if not path.exists():
        PCELLS.mkdir(parents=True, exist_ok=True)
        kit = os.environ.get("PDK_ROOT", "/opt/pdk")
        env = dict(os.environ, KLAYOUT_PATH=f"{kit}/ihp-sg13g2/libs.tech/klayout")
        command = ["klayout", "-zz", "-r", str(ROOT / "layout/pcell.py"), "-rd", f"device={device}",
                   "-rd", f"params={text}", "-rd", f"name={name}", "-rd", f"out={path}.part"]
        run = subprocess.run(command, env=env, capture_output=True, text=True)
        if run.returncode or not Path(f"{path}.part").exists():
            sys.exit(f"KLayout could not make {device} {text}:\n{run.stdout}{run.stderr}")
        os.replace(f"{path}.part", path)
    cell = gdstk.read_gds(str(path)).cells
    cell = next(c for c in cell if c.name == name)
    # The PCells' own texts name nets that are not ours ('sub!', 'well'), so they are dropped.
    cell.remove(*cell.labels)
    return cell


def bbox_of(cell, layer):
    boxes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == LAYERS[layer]]
    if not boxes:
        return None
    return (min(b[0][0] for b in boxes), min(b[0][1] for b in boxes),
            max(b[1][0] for b in boxes), max(b[1][1] for b in boxes))


def unique_boxes(cell, layer):
    found = set()
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) != LAYERS[layer]:
            continue
        (x0, y0), (x1, y1) = polygon.bounding_box()
        found.add((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(found)


@dataclass
class Mos:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    ng: int = 1


def read_subcircuit(cell):
    """MOS devices, MIM capacitors (top net, bottom net, side) and port order of a cell's subcircuit."""
    devices, capacitors, ports = {}, {}, []
    for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "xX" and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            sizes = dict(word.split("=") for word in words[6:] if "=" in word)
            number = lambda text: float(text.rstrip("u"))
            devices[words[0]] = Mos(words[0], "nmos" if "nmos" in words[5] else "pmos", *words[1:5],
                                    number(sizes["w"]), number(sizes["l"]), int(sizes.get("ng", 1)))
        elif words[0][0] in "xX" and len(words) > 3 and words[3] == "cap_cmim":
            sizes = dict(word.split("=") for word in words[4:] if "=" in word)
            if sizes["w"] != sizes["l"]:
                sys.exit(f"{cell}: {words[0]} is not square, which the drawing does not handle")
            capacitors[words[0]] = (words[1], words[2], float(sizes["w"].rstrip("u")))
    return devices, capacitors, ports


# drawing

def snap(value):
    """To the kit's 5 nm drawing grid."""
    return round(round(value / 0.005) * 0.005, 3)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell(name)
        self.used = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def place(self, device, x, y, mirrored=False):
        """A device cell at (x, y), or mirrored left to right about that point."""
        if device.name not in self.used:
            self.used[device.name] = device
            self.library.add(device)
        if mirrored:
            self.cell.add(gdstk.Reference(device, (snap(x), snap(y)), rotation=math.pi, x_reflection=True))
        else:
            self.cell.add(gdstk.Reference(device, (snap(x), snap(y))))

    def label(self, metal, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=LAYERS[metal][0], texttype=TEXT))

    def via(self, lower, x, y, vertical=(True, True)):
        """One via from METALS[lower] to the metal above, with end caps along each wire's direction."""
        name = ["via1", "via2", "via3", "via4"][lower]
        x, y = snap(x), snap(y)
        half = VIA / 2
        self.box(name, x - half, y - half, x + half, y + half)
        for metal, along in zip((METALS[lower], METALS[lower + 1]), vertical):
            side = half + (0.01 if metal == "metal1" else 0.005)
            cap = half + 0.05
            if along:
                self.box(metal, x - side, y - cap, x + side, y + cap)
            else:
                self.box(metal, x - cap, y - side, x + cap, y + side)

    def stack(self, lower, upper, x, y, pad=0.34):
        """Vias from METALS[lower] up to METALS[upper] at one point, with pads large enough for area rules."""
        for level in range(lower, upper):
            self.via(level, x, y)
        for level in range(lower + 1, upper):
            self.box(METALS[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def write(self):
        OUT.mkdir(parents=True, exist_ok=True)
        path = OUT / f"{self.cell.name}.gds"
        self.library.write_gds(str(path))
        (x0, y0), (x1, y1) = self.cell.bounding_box()
        print(f"{path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
        return path


# rows of transistors along a routing channel

@dataclass
class Item:
    """A transistor, or a well or substrate tap, in a row."""
    mos: Mos = None
    tap: str = ""         # net of a tap item
    tap_kind: str = ""    # ntap1 or ptap1
    tap_height: float = 1.0
    flip: bool = False    # mirrored left to right, gate column first
    space: float = 0.0    # extra room before the item
    x: float = 0.0
    y: float = 0.0
    width: float = 0.0
    mirror: float = 0.0


def mos_cell(mos):
    return make_pcell(mos.kind, w=f"{mos.w:g}u", l=f"{mos.l:g}u", ng=str(mos.ng))


def build_item(item):
    """Geometry of an item, relative to its origin."""
    if item.mos:
        cell = mos_cell(item.mos)
        active = bbox_of(cell, "activ")
        strips = [b for b in unique_boxes(cell, "metal1") if b[1] >= active[1] - 1e-6 and b[3] <= active[3] + 1e-6]
        strips = sorted({(round((b[0] + b[2]) / 2, 3)) for b in strips})
        gates = unique_boxes(cell, "poly")
        gates = sorted({(g[0], g[2]) for g in gates})
        if len(strips) != item.mos.ng + 1 or len(gates) != item.mos.ng:
            sys.exit(f"{item.mos.name}: unexpected PCell geometry, {len(strips)} strips and {len(gates)} gates")
        # strips alternate drain and source from the left
        nets = [item.mos.drain if n % 2 == 0 else item.mos.source for n in range(len(strips))]
        gate_x = strips[-1] + GATE_STEP
        item.width = gate_x + COLUMN / 2 + ITEM_GAP
        if item.flip:
            mirror = gate_x + COLUMN / 2
            strips = [mirror - x for x in strips]
            gates = sorted((mirror - x1, mirror - x0) for x0, x1 in gates)
            gate_x = mirror - gate_x
            active = (mirror - active[2], active[1], mirror - active[0], active[3])
            item.mirror = mirror
        item.cell, item.active, item.strips, item.gates, item.gate_x = cell, active, strips, gates, gate_x
        item.local_pins = [(x, net, "sd") for x, net in zip(strips, nets)] + [(gate_x, item.mos.gate, "gate")]
    else:
        cell = make_pcell(item.tap_kind, w="1u", l=f"{item.tap_height:g}u")
        item.cell, item.active = cell, bbox_of(cell, "activ")
        item.width = 1.0 + ITEM_GAP + 0.3
        item.local_pins = [(0.5, item.tap, "tap")]
    return item


def mos_items(devices, names, flip=False):
    return [build_item(Item(mos=devices[name], flip=flip)) for name in names]


class Bank:
    """Two rows of devices facing one channel of horizontal Metal2 tracks, one track a net.

    The bottom row reaches its tracks with Metal1 columns and the top row with Metal3 columns, so
    columns of the two rows may cross. Supplies run on Metal1 rails at the outer edges, over the ties.
    Nets listed as local get no track and no columns, which leaves their wiring to the caller. Nets
    listed as last take the tracks nearest the top row, in that order."""

    def __init__(self, drawing, bottom, top, nets=(), rails=("VSS", "VDD"), x0=0.0, y0=0.0, local=(), last=()):
        self.drawing, self.bottom, self.top = drawing, bottom, top
        self.rails = rails
        self.local = set(local)
        self.last = list(last)
        self.x0, self.y0 = x0, y0
        self.nets = list(nets)
        self.tracks = {}

    def layout_row(self, row):
        """Places the row's items left to right. A number in the row moves its cursor there, which aligns both rows."""
        x = self.x0
        groups, current = [], None
        for item in row:
            if isinstance(item, float):
                x = max(x, item)
                current = None
                continue
            bulk = item.mos.bulk if item.mos else item.tap
            if current is None or current[0] != bulk:
                if current is not None:
                    x += GROUP_GAP
                current = [bulk, []]
                groups.append(current)
            # An unmirrored device after a mirrored one faces it active to active, so the implant
            # edges need more room (pSD.b).
            if current[1] and current[1][-1].flip and not item.flip:
                x += 0.5
            x += item.space
            item.x = x
            current[1].append(item)
            x += item.width
        return groups, x

    def draw(self):
        d = self.drawing
        bottom_groups, _ = self.layout_row(self.bottom)
        top_groups, _ = self.layout_row(self.top)
        bottom_items = [i for g in bottom_groups for i in g[1]]
        top_items = [i for g in top_groups for i in g[1]]

        # heights
        rail_bottom = self.y0
        rail_width = 0.5
        bottom_active = rail_bottom + rail_width + 0.4
        bottom_tallest = max((i.active[3] for i in bottom_items), default=0)
        bottom_bar = bottom_active + bottom_tallest + 0.25
        first_track = bottom_bar + 0.3 + 0.4

        pins = []
        for item in bottom_items + top_items:
            for x, net, kind in item.local_pins:
                pins.append((item, item.x + x, net, kind))
        rail_of = {id(i): (self.rails[0] if (i.mos and i.mos.bulk == self.rails[0]) else None) for i in bottom_items}
        rail_of |= {id(i): (self.rails[1] if (i.mos and i.mos.bulk == self.rails[1]) else None) for i in top_items}
        for item, x, net, kind in pins:
            if net != rail_of[id(item)] and net not in self.nets and net not in self.local:
                self.nets.append(net)
        self.nets = [net for net in self.nets if net not in self.last] + self.last
        for number, net in enumerate(self.nets):
            self.tracks[net] = first_track + number * TRACK_PITCH
        last_track = first_track + (len(self.nets) - 1) * TRACK_PITCH + TRACK_WIDTH
        band_bottom = last_track + 0.35
        band_top = band_bottom + 0.56
        top_bar = band_top + 0.2
        top_tallest = max((i.active[3] for i in top_items), default=0)
        top_active_low = top_bar + 0.3 + 0.25
        top_active_high = top_active_low + top_tallest
        top_rail = top_active_high + 0.45
        self.top_rail = top_rail
        self.rail_y = {self.rails[0]: (rail_bottom, rail_bottom + rail_width),
                       self.rails[1]: (top_rail, top_rail + 1.0)}

        # devices
        for item in bottom_items:
            y = bottom_active if item.mos else rail_bottom + rail_width + 0.35
            item.y = y
            self.place(item, y, up=True, bar=bottom_bar, rail=rail_of[id(item)],
                       rail_edge=rail_bottom + rail_width / 2)
        for item in top_items:
            y = top_active_high - item.active[3]
            item.y = y
            self.place(item, y, up=False, bar=top_bar, rail=rail_of[id(item)], rail_edge=top_rail + 0.5)

        # tracks
        ends = {}
        for item, x, net, kind in pins:
            if net in self.tracks and net != rail_of[id(item)]:
                low, high = ends.get(net, (x, x))
                ends[net] = (min(low, x), max(high, x))
        for net, (low, high) in ends.items():
            y = self.tracks[net] + TRACK_WIDTH / 2
            middle, half = (low + high) / 2, max((high - low) / 2 + 0.15, 0.4)
            d.box("metal2", middle - half, y - TRACK_WIDTH / 2, middle + half, y + TRACK_WIDTH / 2)
        self.ends = ends

        # ties and rails
        for groups, rail, y_rail in ((bottom_groups, self.rails[0], rail_bottom),
                                     (top_groups, self.rails[1], top_rail)):
            for bulk, items in groups:
                low = min(i.x + i.active[0] for i in items)
                high = max(i.x + i.active[2] for i in items)
                if bulk == rail:
                    width = high - low
                    if rail == "VSS":
                        d.place(make_pcell("ptap1", w=f"{width:.2f}u", l="0.3u"), low, y_rail + 0.1)
                        d.box("metal1", low - 0.2, y_rail, high + 0.2, y_rail + rail_width)
                    else:
                        d.place(make_pcell("ntap1", w=f"{width:.2f}u", l="1u"), low, y_rail)
                        d.box("metal1", low - 0.2, y_rail, high + 0.2, y_rail + 1.0)
                        d.box("nwell", low - 0.31, top_active_low - 0.31, high + 0.31, y_rail + 1.24)
                elif any(i.mos and i.mos.kind == "pmos" for i in items):
                    lowest = min(i.y + i.active[1] for i in items)
                    highest = max(i.y + i.active[3] for i in items)
                    d.box("nwell", low - 0.31, lowest - 0.31, high + 0.31, highest + 0.31)
        return self

    def place(self, item, y, up, bar, rail, rail_edge):
        d = self.drawing
        if item.flip:
            d.place(item.cell, item.x + item.mirror, y, mirrored=True)
        else:
            d.place(item.cell, item.x, y)
        edge = y + (item.active[3] if up else item.active[1])
        sign = 1 if up else -1
        if item.mos:
            # gates joined by a poly bar beyond the channel-side end, contacted at the gate column
            bar_far = bar + 0.3 * sign
            for x0, x1 in item.gates:
                d.box("poly", item.x + x0, edge, item.x + x1, bar_far)
            gate_x = item.x + item.gate_x
            d.box("poly", min(item.x + item.gates[0][0], gate_x - 0.15), bar,
                  max(item.x + item.gates[-1][1], gate_x + 0.15), bar_far)
            middle = bar + 0.15 * sign
            d.box("cont", gate_x - 0.08, middle - 0.08, gate_x + 0.08, middle + 0.08)
            d.box("metal1", gate_x - COLUMN / 2, middle - 0.13, gate_x + COLUMN / 2, middle + 0.13)
            starts = {"sd": edge - 0.1 * sign, "gate": middle}
        else:
            starts = {"tap": edge - 0.2 * sign}
        for x, net, kind in item.local_pins:
            if net in self.local:
                continue
            x += item.x
            start = starts[kind]
            if net == rail:
                begin = y + (item.active[1] + 0.1 if up else item.active[3] - 0.1) if kind == "sd" else start
                d.box("metal1", x - COLUMN / 2, begin, x + COLUMN / 2, rail_edge)
                continue
            track = self.tracks[net] + TRACK_WIDTH / 2
            if up:
                d.box("metal1", x - COLUMN / 2, start, x + COLUMN / 2, track + VIA / 2 + 0.05)
                d.via(0, x, track, vertical=(True, False))
            else:
                band_top = self.tracks[self.nets[-1]] + TRACK_WIDTH + 0.35 + 0.56
                via1_y = band_top - 0.05 - VIA / 2
                via2_y = band_top - 0.56 + 0.05 + VIA / 2
                d.box("metal1", x - COLUMN / 2, start, x + COLUMN / 2, via1_y - VIA / 2 - 0.05)
                d.box("metal2", x - 0.13, band_top - 0.56, x + 0.13, band_top)
                d.via(0, x, via1_y)
                d.via(1, x, via2_y)
                d.box("metal3", x - 0.11, via2_y + VIA / 2 + 0.05, x + 0.11, track - VIA / 2 - 0.05)
                d.via(1, x, track, vertical=(False, True))

    def label_ports(self, ports):
        for net in ports:
            if net in self.ends:
                self.drawing.label("metal2", net, self.ends[net][0], self.tracks[net] + TRACK_WIDTH / 2)


# cells

# The plus chain (detector, request, arbiter half, filter, DN driver) and the minus chain, drawn
# mirrored, mirror each other about the middle of each row. Their tracks alternate, so each net of
# a pair (OUTP and OUTN, XP and XN, NP and NN) has columns of nearly the same length.
TDAMP_BOTTOM = (["XCKBN", "XDL1N", "XDL2N", "XDL3N", "XDL4N", "XSETNA", "XSETNB",
                 "XTHPN", "XRQPNA", "XRQPNB", "XARPNA", "XARPNB", "XFLPN", "XDNBN", "XDNN"],
                ["XUPN", "XUPBN", "XFLNN", "XARNNB", "XARNNA", "XRQNNB", "XRQNNA", "XTHNN"],
                ["XLQNA", "XLQNB", "XLBNA", "XLBNB", "XDECN"])
TDAMP_TOP = (["XCKBP", "XDL1P", "XDL2P", "XDL3P", "XDL4P", "XSETPA", "XSETPB",
              "XTHPP", "XRQPPA", "XRQPPB", "XARPPA", "XARPPB", "XFLPP", "XDNBP", "XDNP"],
             ["XUPP", "XUPBP", "XFLNP", "XARNPB", "XARNPA", "XRQNPB", "XRQNPA", "XTHNP"],
             ["XLQPA", "XLQPB", "XLBPA", "XLBPB", "XDECP"])
TDAMP_TRACKS = ["CLK", "CKD", "D1", "D2", "D3", "SETM", "SET", "CKB",
                "OUTP", "OUTN", "XP", "XN", "RQPM", "RQNM", "RQP", "RQN", "ARPM", "ARNM", "NP", "NN",
                "GRP", "GRN", "DNB", "UPB", "DN", "UP", "Q", "QB", "LQM", "LBM", "DEC"]


def tdamp_pd():
    devices, _, ports = read_subcircuit("tdamp_pd")
    d = Drawing("tdamp_pd")
    rows = [mos_items(devices, plus) + mos_items(devices, minus, flip=True) + mos_items(devices, latch)
            for plus, minus, latch in (TDAMP_BOTTOM, TDAMP_TOP)]
    bank = Bank(d, *rows, nets=TDAMP_TRACKS).draw()
    bank.label_ports(ports)
    d.label("metal1", "VSS", bank.x0 + 0.3, bank.rail_y["VSS"][0] + 0.25)
    d.label("metal1", "VDD", bank.x0 + 0.3, bank.rail_y["VDD"][0] + 0.5)
    return d.write()


def mim(d, side, x, y):
    """A cap_cmim with its lower left MIM corner at (x, y). Returns the boxes of its Metal5 bottom
    plate and of the PCell's TopMetal1."""
    cell = make_pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")
    d.place(cell, x, y)
    top = bbox_of(cell, "topmetal1")
    return (x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6), (x + top[0], y + top[1], x + top[2], y + top[3])


def top_plate_tab(d, x, y, left, right, y_low, y_high):
    """TopMetal1 from a MIM's top plate out to a TopVia1 and its Metal5 pad at (x, y).

    The tab must be 1.64 um wide (TM1.a). On a MIM narrower than that the PCell's own top plate
    is too narrow, so there the tab covers it whole."""
    half_via = 0.21
    x, y = snap(x), snap(y)
    d.box("topvia1", x - half_via, y - half_via, x + half_via, y + half_via)
    d.box("metal5", x - half_via - 0.1, y - half_via - 0.1, x + half_via + 0.1, y + half_via + 0.1)
    left = min(left, x - half_via - 0.42)
    right = max(right, x + half_via + 0.42, left + 1.64)
    d.box("topmetal1", left, min(y - 0.82, y_low), right, max(y + 0.82, y_high))


def resistor_units(cell):
    """Width and length in um of a cell's rhigh units, which must all be alike."""
    sizes = set()
    for line in (ROOT / f"cells/{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if len(words) > 4 and words[0][0] in "xX" and words[4] == "rhigh":
            values = dict(word.split("=") for word in words[5:] if "=" in word)
            sizes.add((float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))))
    if len(sizes) != 1:
        sys.exit(f"{cell}: the drawing expects one rhigh size, found {sorted(sizes)}")
    return sizes.pop()


def vr_divider():
    d = Drawing("vr_divider")
    width, length = resistor_units("vr_divider")
    if length != 3.0:
        sys.exit(f"vr_divider: the head positions are drawn for 3 um units, not {length:g} um")
    pitch = width + 1.0
    order = ["XRT1", "XRT2", "XRT3", "XRT4", "XRT5", "XRT6", "XRT7", "XRB1", "XRB2", "XRB3"]
    unit = make_pcell("rhigh", w=f"{width:g}u", l=f"{length:g}u", b="0")
    for n in range(len(order)):
        d.place(unit, n * pitch, 0)

    # series chain, heads joined alternately at the top and the bottom
    bottom_head, top_head = (-0.41, -0.15), (3.15, 3.41)
    for n in range(len(order) - 1):
        y0, y1 = top_head if n % 2 == 0 else bottom_head
        d.box("metal1", n * pitch + 0.02, y0, (n + 1) * pitch + width - 0.02, y1)

    # substrate ties and VSS rail, MIM bottom plate tied down to it
    side = 18.0
    mim_x, mim_y = (len(order) - 1) * pitch + width + 4.0, -1.2
    rail = (-1.7, -1.2)
    right = mim_x + side + 1.0
    d.place(make_pcell("ptap1", w=f"{right:g}u", l="0.3u"), 0, -1.6)
    d.box("metal1", -0.2, rail[0], right + 0.2, rail[1])
    last = (len(order) - 1) * pitch
    d.box("metal1", last + 0.3, rail[1] - 0.05, last + 0.7, bottom_head[0] + 0.05)

    plate, _ = mim(d, side, mim_x, mim_y)
    for x in (plate[0] + 1.0, (plate[0] + plate[2]) / 2, plate[2] - 1.0):
        d.stack(0, 4, x, sum(rail) / 2, pad=0.4)

    # VR from the RT7 and RB1 heads to the top plate on Metal2
    vr_x = 6 * pitch + width + 0.5
    vr_y = sum(top_head) / 2
    tab_x = mim_x - 0.94 - 0.27
    d.via(0, vr_x, vr_y, vertical=(False, False))
    d.box("metal2", vr_x - 0.15, vr_y - 0.11, tab_x + 0.15, vr_y + 0.11)
    d.stack(1, 4, tab_x, vr_y, pad=0.4)
    top_plate_tab(d, tab_x, vr_y, tab_x, mim_x + 0.9, vr_y, vr_y)

    d.label("metal1", "VDD", 0.5, sum(bottom_head) / 2)
    d.label("metal2", "VR", vr_x + 1.0, vr_y)
    d.label("metal1", "VSS", 0.5, sum(rail) / 2)
    return d.write()


# capacitors above a bank, reached by Metal3 risers and Metal4 lanes

def risers(d, bank, riser_x, lane_y):
    """A Metal3 riser for each net from its track (or from the VSS rail) up to its lane."""
    for net, x in riser_x.items():
        if net == "VSS":
            y = sum(bank.rail_y["VSS"]) / 2
            d.via(0, x, y)
            d.box("metal2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        else:
            y = bank.tracks[net] + TRACK_WIDTH / 2
            low, high = bank.ends[net]
            if not low - 0.15 <= x <= high + 0.15:
                d.box("metal2", min(low, x) - 0.15, y - TRACK_WIDTH / 2, max(high, x) + 0.15, y + TRACK_WIDTH / 2)
        d.via(1, x, y, vertical=(False, True))
        d.box("metal3", x - 0.11, y, x + 0.11, lane_y[net])
        d.via(2, x, lane_y[net], vertical=(True, False))


def capacitor_row(d, caps, mim_y, lane_y):
    """MIMs in a row, each plate reaching down to its lane on Metal5. Returns where each lane is met.

    caps holds (side, x, top net, bottom net, mirrored). The top plate leaves on the left, or on the
    right when mirrored, and the bottom plate on the other side."""
    ends = {}
    for side, x, top_net, bottom_net, mirrored in caps:
        plate, top = mim(d, side, x, mim_y)
        tab_x = x + side - 0.92 if mirrored else x + 0.92
        # On a minimum MIM the bottom plate's strip overhangs its plate to clear the top plate's pad.
        strip_x = min(plate[0] + 0.2, tab_x - 0.8) if mirrored else max(plate[2] - 0.2, tab_x + 0.8)
        tab_y = mim_y - 1.21
        if side < 2.0:
            top_plate_tab(d, tab_x, tab_y, top[0], top[2], tab_y, top[3])
        else:
            top_plate_tab(d, tab_x, tab_y, tab_x, tab_x, tab_y, mim_y + 1.0)
        for net, x_net, y_start in ((top_net, tab_x, tab_y), (bottom_net, strip_x, plate[1] + 0.1)):
            d.box("metal5", x_net - 0.2, y_start, x_net + 0.2, lane_y[net])
            d.via(3, x_net, lane_y[net], vertical=(False, True))
            ends.setdefault(net, []).append(x_net)
    return ends


def draw_lanes(d, lane_y, ends, riser_x):
    for net, xs in ends.items():
        xs = xs + [riser_x[net]]
        y = lane_y[net]
        d.box("metal4", min(xs) - 0.15, y - 0.11, max(xs) + 0.15, y + 0.11)


PREAMP_LEFT_BOTTOM = ["XCKN", "XSDP1N", "XSDP2N", "XRSP"]
PREAMP_RIGHT_BOTTOM = ["XRSN", "XSDN2N", "XSDN1N"]
PREAMP_LEFT_TOP = ["XCKP", "XSTN", "XSTP", "XSDP1P", "XSDP2P", "XTAIL"]
PREAMP_RIGHT_TOP = ["XSDN2P", "XSDN1P"]
PREAMP_TRACKS = ["CLK", "CLKB", "SENP1", "SENP2", "SENN2", "SENN1", "STOP1", "STOP2",
                 "shield below", "GP", "BP", "OUTP", "TAIL", "OUTN", "BN", "GN", "shield above"]


def pair_rows(devices):
    """The input pair as two rows of unit fingers, ABBA over BAAB, each half's fingers in wells of its own.

    A unit is a quarter of the schematic's device. Each row ends in dummies, which are tied off to
    their well, and each well has its own tap, placed so that both rows stay mirror-symmetric."""
    plus, minus = devices["XINP"], devices["XINN"]
    units = plus.ng

    def unit(device, number):
        return Mos(f"{device.name}_{number}", "pmos", device.drain, device.gate, device.source, device.bulk,
                   device.w / units, device.l, 1)

    def dummy(device):
        return Mos("dummy", "pmos", device.bulk, device.bulk, device.bulk, device.bulk, device.w / units, device.l, 1)

    # A tap as tall as the fingers keeps the nBuLay that the kit's deck makes under a wide well free
    # of slivers under 1 um (NBL.a) where it meets the tap's own.
    def tap(device):
        return Item(tap=device.bulk, tap_kind="ntap1", tap_height=device.w / units)

    def row(a, b, first):
        n = first
        return ([tap(a), Item(mos=dummy(a)), Item(mos=unit(a, n))]
                + [Item(mos=unit(b, n)), tap(b), Item(mos=unit(b, n + 1))]
                + [Item(mos=unit(a, n + 1)), Item(mos=dummy(a)), tap(a)])

    top = row(plus, minus, 0)
    bottom = row(minus, plus, 2)
    return [build_item(item) for item in bottom], [build_item(item) for item in top]


def preamp():
    """The pair sits in the middle with the plus side's detector to its left and the minus side's to
    its right, and the capacitors above mirror each other about the pair's centre, so OUTP and OUTN
    (and GP and GN) see nearly the same wiring."""
    devices, capacitors, ports = read_subcircuit("preamp")
    for name in ("XKP", "XKN"):
        if capacitors[name][2] != KICK_CAP:
            sys.exit(f"preamp: {name} is {capacitors[name][2]:g} um in cells/preamp.spice, KICK_CAP is {KICK_CAP:g}")
    d = Drawing("preamp")
    pair_bottom, pair_top = pair_rows(devices)
    left_bottom, right_bottom = mos_items(devices, PREAMP_LEFT_BOTTOM), mos_items(devices, PREAMP_RIGHT_BOTTOM)
    left_top, right_top = mos_items(devices, PREAMP_LEFT_TOP), mos_items(devices, PREAMP_RIGHT_TOP)
    pair_start = max(sum(i.width for i in left_bottom), sum(i.width for i in left_top)) + GROUP_GAP
    pair_end = pair_start + sum(i.width for i in pair_top) + 2 * GROUP_GAP + GROUP_GAP
    bank = Bank(d, left_bottom + [pair_start] + pair_bottom + [pair_end] + right_bottom,
                left_top + [pair_start] + pair_top + [pair_end] + right_top, nets=PREAMP_TRACKS).draw()
    bank.label_ports([p for p in ports if p not in ("VDD", "VSS")])

    # OUTN's track runs on to the left as far as TAIL's, which gives it the same run beside TAIL as OUTP
    y = bank.tracks["OUTN"] + TRACK_WIDTH / 2
    d.box("metal2", bank.ends["TAIL"][0] - 0.15, y - TRACK_WIDTH / 2, bank.ends["OUTN"][0], y + TRACK_WIDTH / 2)

    # continuous rails across the pair
    right = max(i.x + i.width for i in right_bottom + right_top)
    for net, (y0, y1) in bank.rail_y.items():
        d.box("metal1", bank.x0 - 0.2, y0, right, y1)
        d.label("metal1", net, bank.x0 + 0.3, (y0 + y1) / 2)

    # risers in the gaps between the pair's wells, from the tracks up to one Metal4 lane a net
    def gap_centre(left_item, right_item):
        return (left_item.x + left_item.gate_x + right_item.x + 0.15) / 2

    left_gap, right_gap = gap_centre(pair_top[2], pair_top[3]), gap_centre(pair_top[5], pair_top[6])
    centre = (left_gap + right_gap) / 2
    riser_x = {"VSS": left_gap - 0.7, "OUTP": left_gap, "GP": left_gap + 0.7,
               "GN": right_gap - 0.7, "OUTN": right_gap, "CLKB": right_gap + 0.7}
    lanes = [("VSS",), ("CLKB",), ("OUTP", "OUTN"), ("GP", "GN")]
    lane_y = {net: bank.top_rail + 2.0 + 0.7 * n for n, nets in enumerate(lanes) for net in nets}

    # The pair's tracks mirror each other about TAIL, which balances the runs of each half's gate and
    # drain columns beside the TAIL columns. VSS shields on the two free tracks outside GP and GN,
    # tied to the VSS riser, give both gates the same neighbours.
    low = min(bank.ends[net][0] for net in ("GP", "GN")) - 0.15
    high = max(bank.ends[net][1] for net in ("GP", "GN")) + 0.15
    for name in ("shield below", "shield above"):
        y = bank.tracks[name] + TRACK_WIDTH / 2
        d.box("metal2", low, y - TRACK_WIDTH / 2, high, y + TRACK_WIDTH / 2)
        d.via(1, riser_x["VSS"], y, vertical=(False, True))
    risers(d, bank, riser_x, lane_y)

    # capacitors mirrored about the pair's centre
    kick_origin = centre + 1.65
    cap_origin = kick_origin + KICK_CAP + 0.6 + 2.1 + 0.6
    caps = []
    for side, offset, top_net, bottom_net in ((KICK_CAP, kick_origin, "GN", "CLKB"), (6.5, cap_origin, "OUTN", "VSS"),
                                              (KICK_CAP, kick_origin, "GP", "CLKB"), (6.5, cap_origin, "OUTP", "VSS")):
        mirrored = top_net.endswith("P")
        caps.append((side, 2 * centre - offset - side if mirrored else offset, top_net, bottom_net, mirrored))
    ends = capacitor_row(d, caps, lane_y["GP"] + 3.0, lane_y)
    draw_lanes(d, lane_y, ends, riser_x)
    return d.write()


# level shifter

LEVEL_BOTTOM = ["XMNI", "XMNA1", "XMNA2", "XMNB1", "XMNB2", "XMN1", "XMN2", "XMN3", "XMN4", "XMNH", "XMND",
                "XRBN", "XTD1N", "XTD2N"]
LEVEL_TOP = ["XMPI", "XMPA1", "XMPA2", "XMPB1", "XMPB2", "XMP1", "XMP2", "XMP3", "XMP4", "XMPH", "XMPD",
             "XRBP", "XTD1P", "XTD2P"]
# Devices that end the rows: (device, mirrored, net on the drain strip, room before it in um)
LEVEL_BOTTOM_END = [("XMRV", True, "VR", 0.0), ("XMYT", True, "Y", 0.0), ("XMRG", False, "G", 1.5)]
LEVEL_TOP_END = [("XMYU", True, "Y", 0.0), ("XMPR", True, "G", 0.0)]
# G riser offset from XMRG's G strip, as far as the gap allows from Y's riser, and PLATE riser offset
# from G's. Wiring from G to PLATE adds to the coupling capacitor (about 5 fF in all), which the
# shifter's gain counts on.
G_RISER = -0.3
G_PLATE = 0.5


def ordered(devices, names, kind, leave=()):
    """The listed devices that exist, then any other device of that kind in the schematic's order."""
    listed = [name for name in names if name in devices]
    return listed + [name for name, mos in devices.items()
                     if mos.kind == kind and name not in listed and name not in leave]


def drain_on(mos, net):
    """The device with NET on its drain, the strip away from the gate column."""
    if mos.drain == net:
        return mos
    if mos.source != net:
        sys.exit(f"{mos.name} has no diffusion on {net}")
    return Mos(mos.name, mos.kind, mos.source, mos.gate, mos.drain, mos.bulk, mos.w, mos.l, mos.ng)


def pin_x(items, name, net):
    item = next(i for i in items if i.mos and i.mos.name == name)
    return item.x + next(x for x, pin, _ in item.local_pins if pin == net)


def level_shifter():
    """G and Y are one node once the reset is off, so both keep away from the switching nets, and Y
    is kept short because the charge it holds at the release lands on G. G has no track: its two
    NMOS switches end the bottom row, and G rises on Metal3 beside the PLATE riser, straight over
    the G strip of XMPR, which ends the top row. Y drops straight from XMYU, placed above XMYT's Y
    strip, to the lowest track, with an empty track above it."""
    devices, capacitors, ports = read_subcircuit("level_shifter")
    on_g = {name for name, mos in devices.items() if "G" in (mos.drain, mos.source, mos.gate)}
    if on_g != {"XMYT", "XMRG", "XMPR"} or "G" in (devices[n].gate for n in on_g):
        sys.exit(f"level_shifter: {', '.join(sorted(on_g))} on G, the drawing expects XMYT, XMRG and XMPR "
                 "by a diffusion")
    d = Drawing("level_shifter")

    def row_end(spec):
        return [build_item(Item(mos=drain_on(devices[name], net), flip=mirrored, space=space))
                for name, mirrored, net, space in spec]

    switches, pull_up = row_end(LEVEL_BOTTOM_END), row_end(LEVEL_TOP_END)
    bottom = mos_items(devices, ordered(devices, LEVEL_BOTTOM, "nmos", leave=[s[0] for s in LEVEL_BOTTOM_END]))
    top = mos_items(devices, ordered(devices, LEVEL_TOP, "pmos", leave=[s[0] for s in LEVEL_TOP_END]))
    bank = Bank(d, bottom + switches, top + pull_up, nets=["Y", "Y gap", "TIE", "TIED", "MID"],
                last=["RSTB", "G_RST"], local=["G"])

    # XMYU moved along its row until its Y strip is above XMYT's, and XMPR until its G strip is
    # under the G riser
    bank.layout_row(bank.bottom)
    bank.layout_row(bank.top)
    shift = pin_x(bank.bottom, "XMYT", "Y") - pin_x(bank.top, "XMYU", "Y")
    if shift < 0:
        sys.exit(f"level_shifter: the top row reaches {-shift:.2f} um past XMYT's Y strip")
    pull_up[0].space += shift
    bank.layout_row(bank.top)
    shift = pin_x(bank.bottom, "XMRG", "G") + G_RISER - pin_x(bank.top, "XMPR", "G")
    if shift < 0:
        sys.exit(f"level_shifter: XMPR's G strip lies {-shift:.2f} um past the G riser")
    pull_up[1].space += shift
    bank.draw()
    bank.label_ports([p for p in ports if p not in ("VDD", "VSS", "G")])
    right = max(i.x + i.width for i in bank.bottom + bank.top)
    for net, (y0, y1) in bank.rail_y.items():
        d.label("metal1", net, bank.x0 + 0.3, (y0 + y1) / 2)

    # G strips joined on Metal2 at device level
    strips = [(item, item.x + x, item.y + (item.active[1] + item.active[3]) / 2)
              for item in switches for x, net, _ in item.local_pins if net == "G"]
    if len(strips) != 2:
        sys.exit(f"level_shifter: {len(strips)} G strips in XMYT and XMRG, expected two")
    g_x = strips[1][1] + G_RISER
    top_pins = max(i.x + x for i in bank.top for x, net, _ in i.local_pins if net != "G")
    if g_x < top_pins + 0.45:
        sys.exit(f"level_shifter: the G riser at {g_x:.2f} is too near the top row's last column at {top_pins:.2f}")
    for item, x, y in strips:
        d.via(0, x, y, vertical=(True, False))
        # Metal1 pad grown away from the gate, for the area rule (M1.d) on the narrow strip
        finger = item.x + sum(item.gates[0]) / 2
        d.box("metal1", x + math.copysign(0.105, finger - x), y - 0.145,
              x + math.copysign(0.3, x - finger), y + 0.145)
    low = min(y for _, _, y in strips) - 0.1
    high = max(y for _, _, y in strips) + 0.1
    d.box("metal2", strips[0][1] - 0.145, low, strips[1][1] + 0.145, high)
    g_y = (low + high) / 2
    d.via(1, g_x, g_y, vertical=(False, True))

    # XMPR's G strip joins the riser where it passes over it
    pmos = pull_up[1]
    if abs(pin_x(bank.top, "XMPR", "G") - g_x) > 0.003:
        sys.exit("level_shifter: XMPR's G strip is not under the G riser")
    strip_y = pmos.y + (pmos.active[1] + pmos.active[3]) / 2
    d.stack(0, 2, g_x, strip_y, pad=0.4)

    # coupling capacitor XCS (PLATE over G) and gate load XCX (G over VSS) above the rows
    riser_x = {"VSS": right + 0.5, "PLATE": g_x + G_PLATE}
    lane_y = {net: bank.top_rail + 2.0 + 0.7 * n for n, net in enumerate(["VSS", "G", "PLATE"])}
    d.box("metal1", bank.x0 - 0.2, bank.rail_y["VSS"][0], riser_x["VSS"] + 0.3, bank.rail_y["VSS"][1])
    risers(d, bank, riser_x, lane_y)
    d.box("metal3", g_x - 0.11, g_y, g_x + 0.11, lane_y["G"])
    d.via(2, g_x, lane_y["G"], vertical=(True, False))
    d.label("metal3", "G", g_x, lane_y["G"] - 1.0)
    riser_x["G"] = g_x

    load, coupling = capacitors["XCX"][2], capacitors["XCS"][2]
    caps = [(load, 0.6, "G", "VSS", False), (coupling, 0.6 + load + 0.6 + 2.1 + 0.6, "PLATE", "G", False)]
    ends = capacitor_row(d, caps, lane_y["PLATE"] + 3.0, lane_y)
    draw_lanes(d, lane_y, ends, riser_x)
    return d.write()


# charge pump

def charge_pump():
    """The two hold capacitors lie under the rows, each top plate rising straight to its body's track.
    The trim capacitors stand in two rows above, the BP side's first."""
    devices, capacitors, ports = read_subcircuit("charge_pump")
    d = Drawing("charge_pump")
    bank = Bank(d, mos_items(devices, ordered(devices, [], "nmos")),
                mos_items(devices, ordered(devices, [], "pmos"))).draw()
    bank.label_ports([p for p in ports if p not in ("VDD", "VSS")])
    for net, (y0, y1) in bank.rail_y.items():
        d.label("metal1", net, bank.x0 + 0.3, (y0 + y1) / 2)
    right = max(i.x + i.width for i in bank.bottom + bank.top)
    rail = bank.rail_y["VSS"]

    # Hold capacitors below, VSS plates stacked up to the rail. Each top plate rises on Metal3 beside
    # the rows, the BP one left of them and the BN one right, because the top row's Metal3 columns
    # fill the channel.
    holds = [(name, c) for name, c in capacitors.items() if name.upper().startswith("XHOLD")]
    trims = [(name, c) for name, c in capacitors.items() if not name.upper().startswith("XHOLD")]
    mim_top = rail[0] - 2.0
    rise = [bank.x0 - 2.0, right + 0.5]
    for number, (name, (top_net, bottom_net, side)) in enumerate(holds):
        if bottom_net != "VSS":
            sys.exit(f"charge_pump: {name} must have its bottom plate on VSS")
        tab_x = rise[number % 2]
        x = tab_x - 0.92 if number % 2 == 0 else tab_x + 0.92 - side
        plate, top = mim(d, side, x, mim_top - side)
        tab_y = mim_top + 1.21
        # The tab lies flush with the PCell's top plate on its outer side, so that the two leave no
        # step whose corners come closer than TM1.a's 1.64 um.
        edge = top[0] if number % 2 == 0 else top[2] - 1.64
        top_plate_tab(d, tab_x, tab_y, edge, edge + 1.64, mim_top - 1.0, tab_y)
        d.stack(2, 4, tab_x, tab_y, pad=0.4)
        track = bank.tracks[top_net] + TRACK_WIDTH / 2
        low, high = bank.ends[top_net]
        d.box("metal2", min(low, tab_x) - 0.15, track - TRACK_WIDTH / 2,
              max(high, tab_x) + 0.15, track + TRACK_WIDTH / 2)
        d.box("metal3", tab_x - 0.11, tab_y, tab_x + 0.11, track)
        d.via(1, tab_x, track, vertical=(False, True))
        strip_x = plate[2] - 2.0 if number % 2 == 0 else plate[0] + 2.0
        d.box("metal5", strip_x - 0.5, plate[3] - 0.1, strip_x + 0.5, sum(rail) / 2 + 0.3)
        d.stack(0, 4, strip_x, sum(rail) / 2, pad=0.4)

    # trim capacitors above, in two rows with their lanes below each row
    half = (len(trims) + 1) // 2
    rows = [trims[:half], trims[half:]]
    nets = []
    for name, (top_net, bottom_net, side) in trims:
        for net in (bottom_net, top_net):
            if net not in nets:
                nets.append(net)
    riser_x = {net: right + 1.5 + 0.7 * n for n, net in enumerate(nets)}
    d.box("metal1", bank.x0 - 0.2, rail[0], riser_x["VSS"] + 0.3, rail[1])
    y = bank.top_rail + 2.0
    lanes = []
    for row in rows:
        row_nets = [net for net in nets if any(net in c[:2] for _, c in row)]
        lane_y = {net: y + 0.7 * n for n, net in enumerate(row_nets)}
        mim_y = y + 0.7 * len(row_nets) + 2.5
        caps, x = [], 0.6
        for name, (top_net, bottom_net, side) in row:
            caps.append((side, x, top_net, bottom_net, False))
            x += side + 0.6 + 2.1 + 0.6
        ends = capacitor_row(d, caps, mim_y, lane_y)
        draw_lanes(d, lane_y, ends, riser_x)
        lanes.append(lane_y)
        y = mim_y + max(c[2] for _, c in row) + 0.6 + 1.5

    for net, x in riser_x.items():
        if net == "VSS":
            start = sum(rail) / 2
            d.via(0, x, start)
            d.box("metal2", x - 0.2, start - 0.2, x + 0.2, start + 0.2)
        else:
            start = bank.tracks[net] + TRACK_WIDTH / 2
            low, high = bank.ends[net]
            d.box("metal2", low - 0.15, start - TRACK_WIDTH / 2, x + 0.15, start + TRACK_WIDTH / 2)
        d.via(1, x, start, vertical=(False, True))
        levels = [lane_y[net] for lane_y in lanes if net in lane_y]
        d.box("metal3", x - 0.11, start, x + 0.11, max(levels))
        for level in levels:
            d.via(2, x, level, vertical=(True, False))
    return d.write()


CELLS = {"tdamp_pd": tdamp_pd, "vr_divider": vr_divider, "preamp": preamp, "level_shifter": level_shifter,
         "charge_pump": charge_pump}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS), help="cells to draw (default: all)")
    args = parser.parse_args()
    for name in args.cells:
        if name not in CELLS:
            sys.exit(f"no drawing for {name}; drawn cells: {', '.join(CELLS)}")
        CELLS[name]()


if __name__ == "__main__":
    main()
