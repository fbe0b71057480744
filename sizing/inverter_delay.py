#!/usr/bin/env python3
"""FO4 delay of the reference inverter (NMOS 0.5 um, PMOS 1 um, L 0.13 um) at three corners."""

import os
import re
import shutil
import subprocess
import sys

CORNERS = [("tt_1p20V_27C", "mos_tt", 1.20, 27),
           ("ss_1p14V_0C", "mos_ss", 1.14, 0),
           ("ff_1p26V_70C", "mos_ff", 1.26, 70)]

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "sizing")
KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

INVERTER = """.subckt inv in out vdd
XMn out in 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends inv
"""


def netlist(library, vdd, temp):
    lines = ["inverter fo4 delay", f".lib cornerMOSlv.lib {library}", f".temp {temp}", INVERTER,
             f"VDD vdd 0 {vdd}",
             f"VIN a 0 pulse(0 {vdd} 0.2n 50p 50p 0.8n 2n)",
             "Xshape1 a b vdd inv",
             "Xshape2 b b4 vdd inv", "Xshape3 b b4 vdd inv", "Xshape4 b b4 vdd inv",
             "Xshape5 b b4 vdd inv",
             "Xdut b4 y vdd inv"]
    lines += [f"Xload{index} y z{index} vdd inv" for index in range(4)]
    lines += [f"Xnext{index} z{index} w{index} vdd inv" for index in range(4)]
    half = vdd / 2
    lines += [".control", "save b4 y", "tran 2p 2.2n",
              f"meas tran tphl trig v(b4) val={half} rise=1 targ v(y) val={half} fall=1",
              f"meas tran tplh trig v(b4) val={half} fall=1 targ v(y) val={half} rise=1",
              "echo \"tphl = $&tphl\"", "echo \"tplh = $&tplh\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    os.makedirs(BUILD, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), BUILD)
    rows = []
    for name, library, vdd, temp in CORNERS:
        deck = f"inverter_{name}.sp"
        with open(os.path.join(BUILD, deck), "w") as handle:
            handle.write(netlist(library, vdd, temp))
        result = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, capture_output=True,
                                text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        if result.returncode != 0:
            sys.exit(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
        values = dict(re.findall(r"^(tphl|tplh) = (\S+)$", result.stdout, re.M))
        if len(values) != 2:
            sys.exit(f"{name}: delay measure missing")
        tphl, tplh = float(values["tphl"]), float(values["tplh"])
        rows.append(f"{name},{vdd},{temp},{tphl * 1e12:.1f},{tplh * 1e12:.1f},"
                    f"{(tphl + tplh) * 0.5e12:.1f}")
    path = os.path.join(BUILD, "inverter_delay.csv")
    with open(path, "w") as handle:
        handle.write("corner,vdd,temp_c,tphl_ps,tplh_ps,fo4_ps\n" + "\n".join(rows) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
