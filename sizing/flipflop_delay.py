#!/usr/bin/env python3
"""Clock-to-output delay of the gating flip-flop, START and STOP alike, at three corners."""

import os

from corner_runs import ROOT, run_corners, write_table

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
    rows = [f"{name},{vdd},{temp},{values['tcq'] * 1e12:.1f}"
            for name, vdd, temp, values in run_corners("flipflop", netlist, ["tcq"])]
    write_table("flipflop_delay.csv", "corner,vdd,temp_c,clock_to_q_ps", rows)


if __name__ == "__main__":
    main()
