#!/usr/bin/env python3
"""FO4 delay of the reference inverter (NMOS 0.5 um, PMOS 1 um, L 0.13 um) at three corners."""

from corner_runs import run_corners, write_table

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
    rows = []
    for name, vdd, temp, values in run_corners("inverter", netlist, ["tphl", "tplh"]):
        tphl, tplh = values["tphl"], values["tplh"]
        rows.append(f"{name},{vdd},{temp},{tphl * 1e12:.1f},{tplh * 1e12:.1f},"
                    f"{(tphl + tplh) * 0.5e12:.1f}")
    write_table("inverter_delay.csv", "corner,vdd,temp_c,tphl_ps,tplh_ps,fo4_ps", rows)


if __name__ == "__main__":
    main()
