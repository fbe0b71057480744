#!/usr/bin/env python3
"""Clock-to-output delay of the gating flip-flop, START and STOP alike, at three corners."""

import os
import re
import shutil
import subprocess
import sys

from inverter_delay import BUILD, CORNERS, KIT, ROOT

GATING = os.path.join(ROOT, "circuits", "gating.spice")


def netlist(library, vdd, temp):
    half = vdd / 2
    lines = ["gating flip-flop clock to output", f".lib cornerMOSlv.lib {library}", f".temp {temp}",
             f".include {GATING}",
             f"VDD vdd 0 {vdd}",
             f"VCLR clr 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
             f"VCLRB clrb 0 pwl(0 0 1n 0 1.1n {vdd})",
             f"VCK ck 0 pwl(0 0 3n 0 3.2n {vdd})",
             "Xdut vdd ck clr clrb q vdd 0 gating_dff",
             "Xbuffer q qb vdd 0 gating_inv_1",
             "Cload q 0 3f",
             ".control", "save ck q", "tran 2p 6n",
             f"meas tran tcq trig v(ck) val={half} rise=1 targ v(q) val={half} rise=1",
             "echo \"tcq = $&tcq\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    os.makedirs(BUILD, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), BUILD)
    rows = []
    for name, library, vdd, temp in CORNERS:
        deck = f"flipflop_{name}.sp"
        with open(os.path.join(BUILD, deck), "w") as handle:
            handle.write(netlist(library, vdd, temp))
        result = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, capture_output=True,
                                text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        if result.returncode != 0:
            sys.exit(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
        found = re.findall(r"^tcq = (\S+)$", result.stdout, re.M)
        if len(found) != 1:
            sys.exit(f"{name}: clock-to-output measure missing")
        rows.append(f"{name},{vdd},{temp},{float(found[0]) * 1e12:.1f}")
    path = os.path.join(BUILD, "flipflop_delay.csv")
    with open(path, "w") as handle:
        handle.write("corner,vdd,temp_c,clock_to_q_ps\n" + "\n".join(rows) + "\n")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
