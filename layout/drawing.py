import argparse
import json
import os
import subprocess
import tempfile
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
KIT_KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
METALS = [None, METAL1, METAL2, METAL3, METAL4, METAL5]
CUTS = [None, VIA1, VIA2, VIA3, VIA4]

# RULES, IN UM
GRID = 0.005
CUT = 0.19            # Via1 to Via4
PAD = 0.29            # cut plus 0.05 on every side
WIRE = 0.2            # Metal2 to Metal5
PITCH = 0.42          # channel tracks on Metal3
STUB_PAD = 0.76       # isolated Metal2 to Metal4 pad, 0.2 wide, over the 0.144 um2 minimum area
GATE_OFFSET = 0.35    # gate contact beyond the last source or drain stripe


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    """One flat top cell that holds wires and references to the kit's PCells."""

    def __init__(self, name):
        self.library = gdstk.Library(name=name, unit=1e-6, precision=1e-9)
        self.top = gdstk.Cell(name)
        self.library.add(self.top)
        self.variants = {}
        self.geometry = {}

    # SHAPES
    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def cut(self, level, x, y):
        self.centred(CUTS[level], x, y, CUT, CUT)

    def via(self, x, y, low, high, vertical=True):
        """Cuts from metal low up to metal high at one point, with legal pads on every metal."""
        for level in range(low, high):
            self.cut(level, x, y)
        for level in range(low, high + 1):
            if level == 1:
                self.centred(METAL1, x, y, 0.31, 0.31)
            elif level in (low, high):
                self.centred(METALS[level], x, y, PAD, PAD)
            elif vertical:
                self.centred(METALS[level], x, y, WIRE, STUB_PAD)
            else:
                self.centred(METALS[level], x, y, STUB_PAD, WIRE)

    def wire(self, level, x0, y0, x1, y1, width=WIRE):
        """A straight wire between two via centres, ending 0.05 beyond each."""
        half = width / 2
        if abs(x0 - x1) < 1e-6:
            y0, y1 = sorted((y0, y1))
            self.box(METALS[level], x0 - half, y0 - PAD / 2, x0 + half, y1 + PAD / 2)
        elif abs(y0 - y1) < 1e-6:
            x0, x1 = sorted((x0, x1))
            self.box(METALS[level], x0 - PAD / 2, y0 - half, x1 + PAD / 2, y0 + half)
        else:
            raise ValueError("wires run straight")

    def label(self, level, x, y, text):
        """A port or probe name on metal, with its pin shape, in the top cell."""
        layer = METALS[level] if isinstance(level, int) else level
        self.centred((layer[0], 2), x, y, 0.2, 0.2)
        self.top.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=25))

    # KIT PCELLS
    def variant(self, device, **parameters):
        text = {key: (f"{value}u" if key in ("w", "l") else str(value)) for key, value in parameters.items()}
        name = device + "_" + "_".join(f"{key}{text[key].replace('.', 'p')}" for key in sorted(text))
        self.variants[name] = (device, text)
        return name

    def make_pcells(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder) / "variants.json"
            out = Path(folder) / "pcells.gds"
            spec.write_text(json.dumps([[name, device, text] for name, (device, text) in self.variants.items()]))
            environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT))
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/pcells.py"),
                            "-rd", f"spec={spec}", "-rd", f"out={out}"],
                           check=True, env=environment)
            pcells = gdstk.read_gds(str(out))
        for cell in pcells.cells:
            if cell.name in self.variants:
                self.library.add(cell)
                self.geometry[cell.name] = measure(cell)

    def place(self, name, x, y):
        cell = [cell for cell in self.library.cells if cell.name == name][0]
        self.top.add(gdstk.Reference(cell, (snap(x), snap(y))))


def measure(cell):
    """Active area, source and drain stripes and gate fingers of a PCell, relative to its origin."""
    boxes = {}
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        boxes.setdefault((polygon.layer, polygon.datatype), set()).add(
            (round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    geometry = {"bbox": cell.bounding_box(), "boxes": boxes}
    if ACTIV in boxes:
        active = max(boxes[ACTIV], key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        geometry["active"] = active
        geometry["stripes"] = sorted({(b[0] + b[2]) / 2 for b in boxes[METAL1]
                                      if b[1] <= active[1] + 1e-6 and b[3] >= active[3] - 1e-6})
        geometry["fingers"] = sorted({(b[0], b[2]) for b in boxes[GATPOLY]})
    return geometry


class Mos:
    def __init__(self, kind, drain, gate, source, w, l=0.13, ng=1):
        self.kind, self.drain, self.gate, self.source = kind, drain, gate, source
        self.w, self.l, self.ng = w, l, ng

    def stripe_nets(self, count):
        return [self.source if index % 2 == 0 else self.drain for index in range(count)]


def net_of(track):
    return track.split("#")[0]


class Strip:
    """An NMOS row on a VSS rail, a channel of Metal3 tracks, and a PMOS row under a VDD rail.

    Every source or drain stripe that is not on its rail, and every gate, drops a stub onto the
    track of its net: Metal2 from the NMOS row, Metal4 from the PMOS row, so that stubs from the
    two rows never meet. A net's first track takes its stubs; a second one (VSS#2) is a shield."""

    START = 1.2
    STRAP = 0.4

    def __init__(self, drawing, nmos, pmos, tracks, exits=()):
        self.drawing = drawing
        self.nmos, self.pmos = nmos, pmos
        self.tracks = list(tracks)
        self.exits = dict(exits)
        self.stubs = {track: [] for track in self.tracks}
        for device in nmos + pmos:
            device.variant = drawing.variant(device.kind, w=device.w, l=device.l, ng=device.ng)

    def active(self, device):
        return self.drawing.geometry[device.variant]["active"]

    def heights(self, devices):
        return [self.active(d)[3] - self.active(d)[1] for d in devices] or [0]

    def natural_width(self):
        widths = []
        for devices in (self.nmos, self.pmos):
            cursor = self.START
            for device in devices:
                ax0, _, ax1, _ = self.active(device)
                cursor += ax1 - ax0 + GATE_OFFSET + 0.155 + 0.5
            widths.append(cursor)
        return max(widths) + 0.6

    def height(self):
        n_top = 0.9 + max(self.heights(self.nmos))
        last = n_top + 0.9 + (len(self.tracks) - 1) * PITCH
        return snap(last + 0.1 + 0.95 + max(self.heights(self.pmos))) + 0.9

    def draw(self, x, y, width):
        d = self.drawing
        self.x, self.y = x, y
        self.right = x + width
        self.n_bottom = y + 0.9
        n_top = self.n_bottom + max(self.heights(self.nmos))
        self.track_y = {t: snap(n_top + 0.9 + index * PITCH) for index, t in enumerate(self.tracks)}
        self.p_top = y + self.height() - 0.9
        self.top_y = y + self.height()
        self.vss_y = y + 0.3
        self.vdd_y = self.p_top + 0.6

        self.row(self.nmos, below=True)
        self.row(self.pmos, below=False)

        # RAILS AND TAPS
        d.box(METAL1, self.x, self.y, self.right, self.y + 0.6)
        self.taps(self.vss_y, well=False)
        d.box(METAL1, self.x, self.p_top + 0.3, self.right, self.p_top + 0.9)
        self.taps(self.vdd_y, well=True)
        p_bottom = min([self.p_top - h for h in self.heights(self.pmos)] + [self.p_top])
        d.box(NWELL, self.x, p_bottom - 0.8, self.right, self.p_top + 1.15)

        # SUPPLY TRACKS TIED TO THEIR RAILS AT THE LEFT END
        strap = self.x + self.STRAP
        ground = [y_track for t, y_track in self.track_y.items() if net_of(t) == "VSS"]
        if ground:
            d.via(strap, self.vss_y, 1, 2)
            d.wire(2, strap, self.vss_y, strap, max(ground))
            for y_track in ground:
                d.cut(2, strap, y_track)
        supply = [y_track for t, y_track in self.track_y.items() if net_of(t) == "VDD"]
        if supply:
            d.via(strap, self.vdd_y, 1, 4)
            d.wire(4, strap, self.vdd_y, strap, min(supply))
            for y_track in supply:
                d.cut(3, strap, y_track)
        for t in self.track_y:
            if net_of(t) in ("VSS", "VDD"):
                self.stubs[t].append((strap, ""))

        # TRACKS
        for track, y_track in self.track_y.items():
            xs = [x for x, _ in self.stubs[track]]
            side = self.exits.get(track, "")
            if side in ("left", "both"):
                xs.append(self.x)
            if side in ("right", "both"):
                xs.append(self.right)
            if not xs:
                raise ValueError(f"track {track} has nothing on it")
            d.wire(3, min(xs), y_track, max(xs), y_track)
        return self

    def taps(self, y, well):
        d = self.drawing
        d.box(ACTIV, self.x + 0.35, y - 0.2, self.right - 0.35, y + 0.2)
        if not well:
            d.box(PSD, self.x + 0.32, y - 0.23, self.right - 0.32, y + 0.23)
        count = int((self.right - self.x - 0.7 - 0.14 - 0.16) / 0.36) + 1
        start = self.x + 0.35 + 0.07
        for index in range(count):
            d.box(CONT, start + index * 0.36, y - 0.08, start + index * 0.36 + 0.16, y + 0.08)

    def row(self, devices, below):
        d = self.drawing
        rail = "VSS" if below else "VDD"
        cursor = self.x + self.START
        for device in devices:
            geometry = d.geometry[device.variant]
            ax0, ay0, ax1, ay1 = geometry["active"]
            origin_x = cursor - ax0
            origin_y = self.n_bottom - ay0 if below else self.p_top - ay1
            d.place(device.variant, origin_x, origin_y)
            bottom, top = origin_y + ay0, origin_y + ay1
            edge = top if below else bottom               # the channel side of the active area
            inward = -1 if below else 1                   # from that edge into the active area

            # SOURCE AND DRAIN STRIPES
            stripes = [origin_x + s for s in geometry["stripes"]]
            for x, net in zip(stripes, device.stripe_nets(len(stripes))):
                if net == rail and below:
                    d.box(METAL1, x - 0.08, self.y + 0.3, x + 0.08, bottom + 0.2)
                elif net == rail:
                    d.box(METAL1, x - 0.08, top - 0.2, x + 0.08, self.p_top + 0.6)
                else:
                    self.stub(net, x, edge + inward * 0.145, below)

            # GATE BAR AND CONTACT
            fingers = [(origin_x + f0, origin_x + f1) for f0, f1 in geometry["fingers"]]
            x_gate = origin_x + ax1 + GATE_OFFSET
            d.box(GATPOLY, fingers[0][0], edge - inward * 0.1, x_gate + 0.15, edge - inward * 0.45)
            y_gate = edge - inward * 0.275
            d.centred(CONT, x_gate, y_gate, 0.16, 0.16)
            self.stub(device.gate, x_gate, y_gate, below)
            device.x_gate = x_gate
            cursor = x_gate + 0.155 + 0.5

    def stub(self, net, x, y, below):
        d = self.drawing
        if net not in self.track_y:
            raise ValueError(f"no track for {net}")
        y_track = self.track_y[net]
        if below:
            d.via(x, y, 1, 2)
            d.wire(2, x, y, x, y_track)
            d.cut(2, x, y_track)
        else:
            d.via(x, y, 1, 4)
            d.wire(4, x, y, x, y_track)
            d.cut(3, x, y_track)
        self.stubs[net].append((x, "n" if below else "p"))


# GATES
def inverter(a, y, wn=0.5, wp=1.0):
    return [Mos("nmos", y, a, "VSS", wn)], [Mos("pmos", y, a, "VDD", wp)]


def nand(a, b, y, stack, wn=1.0, wp=1.0):
    return ([Mos("nmos", y, a, stack, wn), Mos("nmos", stack, b, "VSS", wn)],
            [Mos("pmos", y, a, "VDD", wp), Mos("pmos", y, b, "VDD", wp)])


def nor(a, b, y, stack, wn=0.5, wp=2.0):
    return ([Mos("nmos", y, a, "VSS", wn), Mos("nmos", y, b, "VSS", wn)],
            [Mos("pmos", stack, a, "VDD", wp), Mos("pmos", y, b, stack, wp)])


def nor3(a, b, c, y, stack1, stack2, wn=0.5, wp=3.0):
    return ([Mos("nmos", y, a, "VSS", wn), Mos("nmos", y, b, "VSS", wn), Mos("nmos", y, c, "VSS", wn)],
            [Mos("pmos", stack1, a, "VDD", wp, ng=2), Mos("pmos", stack2, b, stack1, wp, ng=2),
             Mos("pmos", y, c, stack2, wp, ng=2)])


def gather(*parts):
    nmos, pmos = [], []
    for n, p in parts:
        nmos += n
        pmos += p
    return nmos, pmos


def tracks_of(nmos, pmos, first=(), last=()):
    """Every net that a stub lands on, in order of first use, less the rails' own."""
    order = list(first)
    for device in nmos:
        for net in (device.drain, device.gate, device.source):
            if net not in order and net not in last and not (net == "VSS" and net != device.gate):
                order.append(net)
    for device in pmos:
        for net in (device.drain, device.gate, device.source):
            if net not in order and net not in last and not (net == "VDD" and net != device.gate):
                order.append(net)
    return order + [t for t in last if t not in order]


# PASSIVES
class Resistor:
    def __init__(self, drawing, w, l):
        self.drawing = drawing
        self.w, self.l = w, l
        self.variant = drawing.variant("rppd", w=w, l=l, b=0)

    def draw(self, x, y):
        """Body from (x, y) upwards; heads() gives the centres of the two Metal1 heads."""
        self.drawing.place(self.variant, x, y)
        self.x, self.y = x, y
        return self

    def heads(self):
        return (self.x + self.w / 2, self.y - 0.28), (self.x + self.w / 2, self.y + self.l + 0.28)


class Capacitor:
    """A cmim whose plates are reached from one side: the Metal5 bottom plate through a tab, the
    TopMetal1 top plate through a TopVia1 onto a Metal5 island. Both end on Metal3."""

    def __init__(self, drawing, w, side="left"):
        self.drawing = drawing
        self.w = w
        self.side = side
        self.variant = drawing.variant("cmim", w=w, l=w)

    def draw(self, x, y):
        self.drawing.place(self.variant, x, y)
        self.x, self.y = x, y
        return self

    def edge(self):
        """The outer edge of the Metal5 plate on the side of the tabs, and the outward sign."""
        return (self.x - 0.6, -1) if self.side == "left" else (self.x + self.w + 0.6, 1)

    def bottom(self, y):
        d = self.drawing
        edge, out = self.edge()
        d.box(METAL5, edge - out * 0.1, y - 0.4, edge + out * 1.0, y + 0.4)
        x = edge + out * 0.5
        d.via(x, y, 3, 5)
        return x

    def top(self, y):
        d = self.drawing
        edge, out = self.edge()
        x = edge + out * 0.62
        inner = self.x + 1.5 if self.side == "left" else self.x + self.w - 1.5
        d.box(TOPMETAL1, x + out * 0.63, y - 0.82, inner, y + 0.82)
        d.centred(TOPVIA1, x, y, 0.42, 0.42)
        d.centred(METAL5, x, y, 0.62, 0.62)
        d.cut(4, x, y)
        d.cut(3, x, y)
        d.centred(METAL4, x, y, WIRE, STUB_PAD)
        return x


class Lanes:
    """Vertical Metal4 wires of a corridor, one a net, joined to Metal3 lines by single cuts."""

    def __init__(self, drawing, x, nets, pitch=0.6):
        self.drawing = drawing
        self.x = {net: snap(x + index * pitch) for index, net in enumerate(nets)}
        self.points = {net: [] for net in nets}
        self.lines = []
        self.right = x + len(nets) * pitch

    def join(self, net, y, x_from):
        """A Metal3 line at y from x_from to the lane, with its cut."""
        x = self.x[net]
        if not self.free(net, y, x_from):
            raise ValueError(f"{net} at {y:.2f} crosses another line")
        self.lines.append((net, y) + tuple(sorted((x_from, x))))
        self.drawing.wire(3, x_from, y, x, y)
        self.drawing.cut(3, x, y)
        self.points[net].append(y)

    def free(self, net, y, x_from, margin=PITCH):
        low, high = sorted((x_from, self.x[net]))
        return all(other == net or abs(y - y_other) >= margin - 1e-6 or low > high_other + 0.5
                   or low_other > high + 0.5 for other, y_other, low_other, high_other in self.lines)

    def draw(self):
        for net, ys in self.points.items():
            if ys:
                low, high = min(ys), max(ys)
                if high - low < 0.6:
                    low, high = low - 0.3, high + 0.3
                self.drawing.wire(4, self.x[net], low, self.x[net], high)
