#!/usr/bin/env python3
"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at tt, 27 C, from ngspice DC sweeps."""

import os
import subprocess
import sys

import numpy as np

from corner_runs import BUILD, prepare_build

LENGTHS_UM = [0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0]
DRAIN_VOLTAGES = [0.3, 0.6]
WIDTH_UM = 1.0
QUANTITIES = ["ids", "gm", "gds", "fug"]
COLUMNS = ["l_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz"]



def netlist(device, vds):
    sign = 1.0 if device == "nmos" else -1.0
    lines = [f"{device} gm/id sweep", ".lib cornerMOSlv.lib mos_tt", ".temp 27"]
    lines.append(f"VD d 0 {sign * vds}")
    lines.append("VG g 0 0")
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"XM{index} d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u "
                     f"ad=0.34p as=0.34p pd=2.68u ps=2.68u")
    saves = " ".join(f"@n.xm{index}.nsg13_lv_{device}[{quantity}]"
                     for index in range(len(LENGTHS_UM)) for quantity in QUANTITIES)
    lines += [".control", f"save {saves}",
              f"dc VG 0 {sign * 1.2} {sign * 0.01}",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {device}_{vds}.dat {saves}",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep(device, vds):
    deck = f"{device}_{vds}.sp"
    with open(os.path.join(BUILD, deck), "w") as handle:
        handle.write(netlist(device, vds))
    result = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
    data = np.loadtxt(os.path.join(BUILD, f"{device}_{vds}.dat"), skiprows=1)
    vgs = np.abs(data[:, 0])
    rows = []
    for index, length in enumerate(LENGTHS_UM):
        ids, gm, gds, fug = (np.abs(data[:, 1 + index * len(QUANTITIES) + k])
                             for k in range(len(QUANTITIES)))
        with np.errstate(divide="ignore", invalid="ignore"):
            table = np.column_stack([np.full_like(vgs, length), vgs, np.full_like(vgs, vds),
                                     ids / WIDTH_UM, gm / ids, gm / gds, fug])
        rows.append(table[vgs > 0])
    return np.vstack(rows)


def main():
    prepare_build()
    for device in ["nmos", "pmos"]:
        table = np.vstack([sweep(device, vds) for vds in DRAIN_VOLTAGES])
        for name, column in zip(COLUMNS, table.T):
            if not np.isfinite(column).any():
                sys.exit(f"{device}: column {name} is empty")
        path = os.path.join(BUILD, f"{device}_gmid.csv")
        np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="",
                   fmt="%.6g")
        print(f"wrote {path} ({len(table)} rows)")


if __name__ == "__main__":
    main()
