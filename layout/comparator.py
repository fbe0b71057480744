import argparse
import os
import subprocess
from pathlib import Path

from drawing import (ACTIV, CONT, KIT_KLAYOUT, METAL1, METAL2, PSD, ROOT, Drawing, Lanes, Mos, Strip, gather,
                     inverter, nand, snap, tracks_of)

# DEVICE SIZES, AS IN THE COMPARATOR'S SCHEMATIC
PAIR_HALF = dict(w=24, l=0.35, ng=4)          # each input device is two of these
KICK = dict(w=37.8, l=0.13, ng=6)
CAP = dict(w=18, l=2, ng=2)
TAIL_HALF = dict(w=4.5, l=0.13, ng=1)           # the tail is two of these, one at each end of the row


def input_strip(d):
    """Input pair in common centroid between its kick devices and integrating gates."""
    pmos = [Mos("pmos", "tail", "clk_n", "VDD", **TAIL_HALF),
            Mos("pmos", "VDD", "p", "VDD", **CAP),
            Mos("pmos", "clk_n", "INP", "clk_n", **KICK),
            Mos("pmos", "VDD", "VDD", "VDD", **PAIR_HALF),                # edge dummy
            Mos("pmos", "p", "INP", "tail", **PAIR_HALF),                 # A
            Mos("pmos", "q", "INN", "tail", **PAIR_HALF),                 # B
            Mos("pmos", "q", "INN", "tail", **PAIR_HALF),                 # B
            Mos("pmos", "p", "INP", "tail", **PAIR_HALF),                 # A
            Mos("pmos", "VDD", "VDD", "VDD", **PAIR_HALF),                # edge dummy
            Mos("pmos", "clk_n", "INN", "clk_n", **KICK),
            Mos("pmos", "VDD", "q", "VDD", **CAP),
            Mos("pmos", "tail", "clk_n", "VDD", **TAIL_HALF)]
    nmos = [Mos("nmos", "p", "clk_n", "VSS", 1.0),
            Mos("nmos", "tail", "clk_n", "VSS", 0.5),
            Mos("nmos", "q", "clk_n", "VSS", 1.0)]
    tracks = tracks_of(nmos, pmos, first=["VSS", "INP", "VSS#2", "INN", "VSS#3"])          # inputs shielded apart
    exits = {net: "left" for net in ("p", "q", "clk_n")}
    exits.update({"INP": "both", "INN": "both", "VSS": "both", "VSS#2": "both", "VSS#3": "both"})     # full length, equal
    return Strip(d, nmos, pmos, tracks, exits)


def latch_strip(d):
    """Clock inverter, latch, its output inverters, the SR latch and the output buffer."""
    set_n, set_p = nand("oq_n", "set_n", "set", "set_mid", wn=1.0, wp=2.0)
    reset_n, reset_p = nand("op_n", "set", "set_n", "set_n_mid", wn=1.0, wp=2.0)
    nmos, pmos = gather(
        ([Mos("nmos", "clk_n", "CLK", "VSS", 4.0, ng=2)], [Mos("pmos", "clk_n", "CLK", "VDD", 8.0, ng=2)]),
        ([Mos("nmos", "op", "oq", "VSS", 4.0), Mos("nmos", "oq", "op", "VSS", 4.0),
          Mos("nmos", "op", "clk_n", "VSS", 0.5), Mos("nmos", "oq", "clk_n", "VSS", 0.5)],
         [Mos("pmos", "op", "oq", "p", 16.0, ng=2), Mos("pmos", "oq", "op", "q", 16.0, ng=2)]),
        inverter("op", "op_n"), inverter("oq", "oq_n"),
        (set_n, set_p), (reset_n, reset_p),
        inverter("set_n", "OUT", 1.0, 2.0), inverter("set", "set_buf", 1.0, 2.0))
    tracks = tracks_of(nmos, pmos, first=["CLK", "clk_n", "p", "q"])
    exits = {net: "left" for net in ("CLK", "clk_n", "p", "q", "OUT")}
    return Strip(d, nmos, pmos, tracks, exits)


def guard_ring(d, x0, y0, x1, y1, width=0.6):
    """A substrate ring of Activ, pSD, contacts and Metal1 just inside the given box."""
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
                               (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)):
        d.box(ACTIV, bx0, by0, bx1, by1)
        d.box(PSD, bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
        d.box(METAL1, bx0, by0, bx1, by1)
        # the sides leave the corners to the top and bottom, so no two contacts overlap
        horizontal = bx1 - bx0 > by1 - by0
        start = 0.07 if horizontal else width + 0.2
        length = (bx1 - bx0) if horizontal else (by1 - by0 - 2 * (width + 0.2) + 0.14)
        count = int((length - 0.14 - 0.16) / 0.36) + 1
        for index in range(count):
            offset = start + index * 0.36
            if horizontal:
                d.box(CONT, bx0 + offset, by0 + width / 2 - 0.08, bx0 + offset + 0.16, by0 + width / 2 + 0.08)
            else:
                d.box(CONT, bx0 + width / 2 - 0.08, by0 + offset, bx0 + width / 2 + 0.08, by0 + offset + 0.16)


PORTS = ["CLK", "OUT"]
PROBES = ["p", "q"]


def build():
    d = Drawing("comparator")
    latch, inputs = strips = [latch_strip(d), input_strip(d)]
    d.make_pcells()

    # LEFT CORRIDOR: SUPPLIES ON METAL2, SIGNALS ON METAL4
    vss_x, vdd_x = (0.4, 2.4), (3.0, 5.0)
    left = Lanes(d, 5.8, ["CLK", "OUT", "clk_n", "p", "q"])
    x0 = snap(left.right + 1.0)

    # STRIPS, BOTTOM TO TOP
    width = snap(max(s.natural_width() for s in strips))
    y = 0.0
    for strip in strips:
        strip.draw(x0, y, width)
        y = snap(strip.top_y + 1.2)
    top = max(s.top_y for s in strips)

    # SUPPLY RAILS
    d.box(METAL2, vss_x[0], 0.0, vss_x[1], top)
    d.box(METAL2, vdd_x[0], 0.0, vdd_x[1], top)
    for strip in strips:
        d.box(METAL1, vss_x[0], strip.y, x0, strip.y + 0.6)
        d.box(METAL1, vdd_x[0], strip.p_top + 0.3, x0, strip.p_top + 0.9)
        for column in range(4):
            d.cut(1, vss_x[0] + 0.3 + column * 0.45, strip.vss_y)
            d.cut(1, vdd_x[0] + 0.3 + column * 0.45, strip.vdd_y)

    # TRACKS INTO THE CORRIDOR
    for strip in strips:
        for net, side in strip.exits.items():
            if side == "left":
                left.join(net, strip.track_y[net], strip.x)
    left.draw()

    # GUARD RING, TIED TO VSS BELOW THE LATCH STRIP
    ring = (-2.0, -2.5, snap(x0 + width + 2.0), snap(top + 2.5))
    guard_ring(d, *ring)
    d.box(METAL1, ring[0], latch.y, vss_x[0] + 0.3, latch.y + 0.6)

    # PORT AND PROBE LABELS
    for net in PORTS:
        d.label(4, left.x[net], min(left.points[net]), net)
    for net in ("INP", "INN"):
        d.label(3, inputs.right - 0.3, inputs.track_y[net], net)
    d.label(METAL2, sum(vss_x) / 2, 0.3, "VSS")
    d.label(METAL2, sum(vdd_x) / 2, 0.3, "VDD")
    for net in PROBES:
        d.label(4, left.x[net], max(left.points[net]), net)
    return d


def main():
    parser = argparse.ArgumentParser(description="Draws the comparator from the kit's PCells.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/comparator.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/comparator.png"))
    arguments = parser.parse_args()
    drawing = build()
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(arguments.gds)
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/snapshot.py"), "-rd", f"gds={arguments.gds}",
                    "-rd", f"png={arguments.png}", "-rd", f"layers={KIT_KLAYOUT / 'tech/sg13g2.lyp'}"],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT)))


if __name__ == "__main__":
    main()
