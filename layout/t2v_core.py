import argparse
import os
import subprocess
from pathlib import Path

from drawing import (KIT_KLAYOUT, METAL1, METAL2, ROOT, Capacitor, Drawing, Lanes, Mos, Resistor, Strip,
                     gather, inverter, nand, net_of, nor, nor3, snap, tracks_of)

# DEVICE SIZES OF THE OTA, AS IN THE AMPLIFIER'S SCHEMATIC
OTA = {
    "tail": dict(w=40, l=1, ng=8),
    "pair": dict(w=8, l=0.5, ng=2),
    "load": dict(w=6, l=1, ng=2),
    "mirror": dict(w=6.2, l=1, ng=2),
    "boost": dict(w=0.5, l=2.5, ng=1),
    "drive": dict(w=36, l=1, ng=12),
    "source": dict(w=120, l=1, ng=24),
    "rzero": dict(w=1, l=16),
    "cmiller": dict(w=24, l=24),
}


# GATES
def flip_flop(p, d, ck, q):
    """The gating flip-flop: master and slave transmission-gate latches with clear."""
    n = [Mos("nmos", p + "ckb", ck, "VSS", 0.4), Mos("nmos", p + "ck2", p + "ckb", "VSS", 0.4),
         Mos("nmos", p + "m1", p + "ckb", d, 0.4), Mos("nmos", p + "m1", p + "ck2", p + "mf", 0.3),
         Mos("nmos", p + "mf", p + "m2", "VSS", 0.3),
         Mos("nmos", p + "m2", p + "m1", p + "m2x", 0.6), Mos("nmos", p + "m2x", "clrb", "VSS", 0.6),
         Mos("nmos", p + "s1", p + "ck2", p + "m2", 0.6), Mos("nmos", p + "s1", p + "ckb", p + "sf", 0.3),
         Mos("nmos", p + "sf", q, "VSS", 0.3),
         Mos("nmos", q, p + "s1", "VSS", 0.4), Mos("nmos", q, "CLR", "VSS", 0.4)]
    pm = [Mos("pmos", p + "ckb", ck, "VDD", 0.8), Mos("pmos", p + "ck2", p + "ckb", "VDD", 0.8),
          Mos("pmos", p + "m1", p + "ck2", d, 0.4), Mos("pmos", p + "m1", p + "ckb", p + "mf", 0.3),
          Mos("pmos", p + "mf", p + "m2", "VDD", 0.3),
          Mos("pmos", p + "m2", p + "m1", "VDD", 0.6), Mos("pmos", p + "m2", "clrb", "VDD", 0.6),
          Mos("pmos", p + "s1", p + "ckb", p + "m2", 0.6), Mos("pmos", p + "s1", p + "ck2", p + "sf", 0.3),
          Mos("pmos", p + "sf", q, "VDD", 0.3),
          Mos("pmos", p + "qx", p + "s1", "VDD", 1.2), Mos("pmos", q, "CLR", p + "qx", 1.2)]
    return n, pm


# BLOCKS
def ota(p, inp, inn, out):
    """The two-stage Miller amplifier; Rzero and Cmiller are drawn beside the strip."""
    pair = dict(w=OTA["pair"]["w"], l=OTA["pair"]["l"], ng=OTA["pair"]["ng"])
    nmos = [Mos("nmos", out, p + "x", "VSS", **OTA["drive"]),
            Mos("nmos", p + "x", p + "d", "VSS", **OTA["mirror"]),
            Mos("nmos", p + "d", p + "d", "VSS", **OTA["load"]),
            Mos("nmos", p + "d", p + "x", "VSS", **OTA["boost"])]
    pmos = [Mos("pmos", out, "PBIAS", "VDD", **OTA["source"]),
            Mos("pmos", p + "tail", "PBIAS", "VDD", **OTA["tail"]),
            Mos("pmos", "VDD", "VDD", "VDD", **pair),                 # edge dummy
            Mos("pmos", p + "x", inp, p + "tail", **pair),           # A
            Mos("pmos", p + "d", inn, p + "tail", **pair),           # B
            Mos("pmos", p + "d", inn, p + "tail", **pair),           # B
            Mos("pmos", p + "x", inp, p + "tail", **pair),           # A
            Mos("pmos", "VDD", "VDD", "VDD", **pair)]                # edge dummy
    return nmos, pmos


def ramp_bound(out):
    """The ramp's continuous-time comparator against VREFP, with its output inverter."""
    nmos = [Mos("nmos", "r_tail", "NBIAS", "VSS", 2, 2, 2),
            Mos("nmos", "r_out", "ramp", "r_tail", 4, 1, 4),
            Mos("nmos", "r_d", "VREFP", "r_tail", 2, 1, 2),
            Mos("nmos", out, "r_out", "VSS", 0.5)]
    pmos = [Mos("pmos", "r_d", "r_d", "VDD", 2, 1),
            Mos("pmos", "r_out", "r_d", "VDD", 2, 1),
            Mos("pmos", out, "r_out", "VDD", 1.0)]
    return nmos, pmos


def gating_strip(d):
    nmos, pmos = gather(
        inverter("win", "win_b"), inverter("win_b", "steer", 1.0, 2.0),
        inverter("win_b", "win_c"), inverter("win_c", "dump", 1.0, 2.0),
        nor3("bound", "started_b", "stop_d2", "win", "wmid1", "wmid2"),
        inverter("q_stop", "stop_d1"), inverter("stop_d1", "stop_d2"),
        inverter("q_stop", "stopped_b"), inverter("stopped_b", "STOPPED", 1.0, 2.0),
        inverter("q_start", "started_b"), inverter("started_b", "STARTED", 1.0, 2.0),
        flip_flop("b_", "q_start", "STOP", "q_stop"),
        flip_flop("a_", "VDD", "START", "q_start"),
        inverter("CLR", "clrb"))
    exits = {net: "left" for net in ("START", "STOP", "CLR", "STARTED", "STOPPED", "steer", "dump", "bound")}
    return Strip(d, nmos, pmos, tracks_of(nmos, pmos, last=["wmid1", "wmid2", "bound"]), exits)


def bound_strip(d):
    """The ramp bound in a short strip of its own, so that its output's stubs cross few tracks."""
    nmos, pmos = ramp_bound("bound")
    exits = {net: "left" for net in ("ramp", "VREFP", "NBIAS", "bound")}
    return Strip(d, nmos, pmos, tracks_of(nmos, pmos), exits)


def bias_strip(d):
    unit = dict(w=6, l=6)
    nmos = [Mos("nmos", "pdiode", "IREF", "VSS", **unit),
            Mos("nmos", "pdiode", "IREF", "VSS", **unit),             # PBIAS branch at twice IREF
            Mos("nmos", "VSS", "VSS", "VSS", **unit),                 # dummy
            Mos("nmos", "tail", "NBIAS", "VSS", **unit),              # sink, half
            Mos("nmos", "IREF", "IREF", "VSS", **unit),               # bias diode, centre
            Mos("nmos", "tail", "NBIAS", "VSS", **unit),              # sink, half
            Mos("nmos", "VSS", "VSS", "VSS", **unit)]                 # dummy
    pmos = [Mos("pmos", "pdiode", "pdiode", "VDD", 20, 1, 4)]
    exits = {"tail": "right", "IREF": "left", "NBIAS": "left", "pdiode": "left"}
    return Strip(d, nmos, pmos, tracks_of(nmos, pmos), exits)


def integrator_strip(d):
    amp_n, amp_p = ota("i_", "VCM", "SUM", "ramp")
    nmos = ([Mos("nmos", "rst_b", "INT_RST", "VSS", 0.5),
             Mos("nmos", "reset", "STARTED", "i_stack", 1.0), Mos("nmos", "i_stack", "rst_b", "VSS", 1.0)]
            + amp_n
            + [Mos("nmos", "ramp", "reset", "SUM", 1.0),
               Mos("nmos", "SUM", "steer", "tail", 2.0),
               Mos("nmos", "VCM", "dump", "tail", 2.0)])
    pmos = ([Mos("pmos", "rst_b", "INT_RST", "VDD", 1.0),
             Mos("pmos", "reset", "STARTED", "VDD", 1.0), Mos("pmos", "reset", "rst_b", "VDD", 1.0)]
            + amp_p)
    tracks = tracks_of(nmos, pmos, last=["VSS", "SUM", "VSS#2"])
    exits = {"INT_RST": "left", "STARTED": "left", "VCM": "left", "steer": "left", "dump": "left",
             "tail": "right", "SUM": "right", "VSS": "both", "VSS#2": "both", "ramp": "both",
             "i_x": "left", "PBIAS": "left"}
    return Strip(d, nmos, pmos, tracks, exits)


def hold_strip(d):
    amp_n, amp_p = ota("h_", "VCM", "TOP", "HELD")
    logic_n, logic_p = gather(
        inverter("HOLD", "h_mid1"), inverter("h_mid1", "held"),
        inverter("held", "h_mid2"), inverter("h_mid2", "held1"),
        inverter("held1", "h_mid3"), inverter("h_mid3", "held2"),
        nor("held", "held2", "s2n", "h_stack2"), inverter("s2n", "s2b"),
        nor("held1", "held2", "s1n", "h_stack1"), inverter("s1n", "s1p"),
        nand("held", "held2", "s3p", "h_stack3"), inverter("s3p", "s3n"))
    nmos = (logic_n + amp_n
            + [Mos("nmos", "ramp", "s1n", "BOT", 2.0),
               Mos("nmos", "BOT", "s3n", "HELD", 4.0),
               Mos("nmos", "HELD", "s2n", "TOP", 4.0),
               Mos("nmos", "TOP", "s2b", "TOP", 2.0)])               # S2's charge dummy
    pmos = (logic_p
            + [Mos("pmos", "ramp", "s1p", "BOT", 4.0), Mos("pmos", "BOT", "s3p", "HELD", 8.0)]
            + amp_p)
    tracks = tracks_of(nmos, pmos, last=["VSS", "TOP", "VSS#2"])
    exits = {"HOLD": "left", "VCM": "left", "HELD": "left", "TOP": "right", "VSS": "both",
             "VSS#2": "both", "ramp": "left", "BOT": "right", "h_x": "left", "PBIAS": "left"}
    return Strip(d, nmos, pmos, tracks, exits)


PORTS = ["IREF", "START", "STOP", "CLR", "VCM", "VREFP", "INT_RST", "HOLD", "HELD", "STARTED", "STOPPED", "VDDA", "VDD",
         "VSS"]


def build():
    d = Drawing("t2v_core")
    gating, bias, integrator, hold, bound = strips = [gating_strip(d), bias_strip(d), integrator_strip(d),
                                                      hold_strip(d), bound_strip(d)]
    r_nbias, r_pbias = Resistor(d, 0.5, 40), Resistor(d, 0.5, 2)
    r_zero_i, r_zero_h = [Resistor(d, OTA["rzero"]["w"], OTA["rzero"]["l"]) for _ in range(2)]
    c_nbias, c_pbias = Capacitor(d, 26, "right"), Capacitor(d, 26, "right")
    c_miller_i, c_miller_h = [Capacitor(d, OTA["cmiller"]["w"], "right") for _ in range(2)]
    c_int, c_hold = Capacitor(d, 30.44), Capacitor(d, 25.8)
    d.make_pcells()

    # LEFT CORRIDOR: SUPPLIES ON METAL2, SIGNALS ON METAL4
    # The bias, integrator and hold strips take their PMOS rows and wells from VDDA.
    vss_x, vdd_x, vdda_x = (0.4, 2.4), (3.0, 5.0), (5.6, 7.6)
    rail_of = {id(gating): vdd_x, id(bias): vdda_x, id(integrator): vdda_x, id(hold): vdda_x, id(bound): vdd_x}
    left = Lanes(d, 8.4, ["START", "STOP", "CLR", "STARTED", "STOPPED", "steer", "dump", "bound", "IREF",
                          "NBIAS", "pdiode", "PBIAS", "VCM", "VREFP", "INT_RST", "i_x", "ramp", "HOLD", "HELD", "h_x"])
    x0 = snap(left.right + 1.0)

    # STRIPS, BOTTOM TO TOP
    width = snap(max(s.natural_width() for s in strips))
    y = 0.0
    for strip in strips:
        strip.draw(x0, y, width)
        y = snap(strip.top_y + 1.2)
    top = max(s.top_y for s in strips)

    # RIGHT CORRIDOR
    right = Lanes(d, x0 + width + 0.8, ["VSS", "tail", "ramp", "BOT"])

    # SUPPLY RAILS
    d.box(METAL2, vss_x[0], 0.0, vss_x[1], top)
    d.box(METAL2, vdd_x[0], 0.0, vdd_x[1], top)
    d.box(METAL2, vdda_x[0], 0.0, vdda_x[1], top)
    for strip in strips:
        rail = rail_of[id(strip)]
        d.box(METAL1, vss_x[0], strip.y, x0, strip.y + 0.6)
        d.box(METAL1, rail[0], strip.p_top + 0.3, x0, strip.p_top + 0.9)
        for column in range(4):
            d.cut(1, vss_x[0] + 0.3 + column * 0.45, strip.vss_y)
            d.cut(1, rail[0] + 0.3 + column * 0.45, strip.vdd_y)
        d.box(METAL1, strip.right, strip.y, right.x["VSS"] + 0.3, strip.y + 0.6)
        d.via(right.x["VSS"], strip.vss_y, 1, 4)
        right.points["VSS"].append(strip.vss_y)

    # TRACKS INTO THE CORRIDORS
    for strip in strips:
        for track, side in strip.exits.items():
            net = net_of(track)
            y_track = strip.track_y[track]
            if side in ("left", "both") and net in left.x:
                left.join(net, y_track, strip.x)
            if side in ("right", "both") and net in right.x:
                right.join(net, y_track, strip.right)

    def supply(x_from, y, rail):
        x = sum(rail) / 2
        d.wire(3, x_from, y, x, y)
        d.cut(2, x, y)

    # BIAS PASSIVES, LEFT OF THE CORRIDOR AND BELOW THE MILLER PAIRS
    r_nbias.draw(-2.5, 1.0)
    r_pbias.draw(-4.5, 3.0)
    (x_a, y_a), (x_b, y_b) = r_nbias.heads()
    d.via(x_a, y_a, 1, 3)
    left.join("IREF", y_a, x_a)
    d.via(x_b, y_b, 1, 3)
    left.join("NBIAS", y_b, x_b)
    (x_a, y_a), (x_b, y_b) = r_pbias.heads()
    d.via(x_a, y_a, 1, 3)
    left.join("pdiode", y_a, x_a)
    d.via(x_b, y_b, 1, 3)
    left.join("PBIAS", y_b, x_b)
    c_nbias.draw(-34.0, 1.0)
    c_pbias.draw(-64.0, 1.0)
    supply(c_nbias.bottom(9.0), 9.0, vss_x)
    left.join("NBIAS", 20.0, c_nbias.top(20.0))
    supply(c_pbias.bottom(12.0), 12.0, vdda_x)
    left.join("PBIAS", 24.0, c_pbias.top(24.0))

    # MILLER PAIRS, RZERO BETWEEN ITS CAPACITOR AND THE CORRIDOR
    y_base = 43.0
    for r_zero, c_miller, x_net, out in ((r_zero_i, c_miller_i, "i_x", "ramp"), (r_zero_h, c_miller_h, "h_x", "HELD")):
        while not (left.free(x_net, y_base - 0.28, -3.0, 0.7) and left.free(out, y_base + 6.0, -5.0, 0.7)):
            y_base = snap(y_base + 0.2)
        r_zero.draw(-3.0, y_base)
        c_miller.draw(-30.0, y_base + 2.0)
        (x_a, y_a), (x_b, y_b) = r_zero.heads()
        d.via(x_a, y_a, 1, 3)
        left.join(x_net, y_a, x_a)
        d.via(x_b, y_b, 1, 3)
        d.wire(3, c_miller.top(y_b), y_b, x_b, y_b)
        left.join(out, y_base + 6.0, c_miller.bottom(y_base + 6.0))
        y_base = snap(y_base + OTA["cmiller"]["w"] + 5.0)

    # CINT AND CH RIGHT OF THE CORRIDOR, TOP PLATES LEVEL WITH SUM AND TOP
    x_caps = snap(right.right + 3.0)
    y_sum = integrator.track_y["SUM"]
    c_int.draw(x_caps, y_sum - 24.0)
    y_top = hold.track_y["TOP"]
    c_hold.draw(x_caps, y_top - 8.0)
    if c_hold.y < c_int.y + 30.44 + 3.0:
        raise ValueError("C_h overlaps C_int")
    for strip, cap, node, y_node, bottom_net in ((integrator, c_int, "SUM", y_sum, "ramp"),
                                                 (hold, c_hold, "TOP", y_top, "BOT")):
        x_top = cap.top(y_node)
        d.wire(3, strip.right, y_node, x_top, y_node)
        for shield in ("VSS", "VSS#2"):
            d.wire(3, strip.right, strip.track_y[shield], x_top - 0.8, strip.track_y[shield])
        y_bottom = cap.y + 4.0 if node == "SUM" else cap.y + 20.0
        right.join(bottom_net, y_bottom, cap.bottom(y_bottom))

    left.draw()
    right.draw()

    # PORT AND PROBE LABELS
    for net in PORTS:
        if net in left.x:
            d.label(4, left.x[net], min(left.points[net]), net)
    d.label(METAL2, sum(vss_x) / 2, 0.3, "VSS")
    d.label(METAL2, sum(vdd_x) / 2, 0.3, "VDD")
    d.label(METAL2, sum(vdda_x) / 2, 0.3, "VDDA")
    d.label(3, integrator.right - 1.0, integrator.track_y["SUM"], "sum")
    d.label(3, integrator.right - 1.0, integrator.track_y["ramp"], "ramp")
    d.label(3, bias.x + 1.0, bias.track_y["NBIAS"], "nbias")
    return d


def main():
    parser = argparse.ArgumentParser(description="Draws t2v_core from the kit's PCells.")
    parser.add_argument("--gds", default=str(ROOT / "build/layout/t2v_core.gds"))
    parser.add_argument("--png", default=str(ROOT / "doc/t2v_core.png"))
    arguments = parser.parse_args()
    drawing = build()
    Path(arguments.gds).parent.mkdir(parents=True, exist_ok=True)
    drawing.library.write_gds(arguments.gds)
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout/snapshot.py"), "-rd", f"gds={arguments.gds}",
                    "-rd", f"png={arguments.png}", "-rd", f"layers={KIT_KLAYOUT / 'tech/sg13g2.lyp'}"],
                   check=True, env=dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT)))


if __name__ == "__main__":
    main()
