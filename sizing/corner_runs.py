"""Runs a sizing deck at each corner in build/sizing and returns the figures it prints."""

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


def prepare_build():
    """The build folder, with the kit's .spiceinit beside the decks."""
    os.makedirs(BUILD, exist_ok=True)
    shutil.copy(os.path.join(KIT, "libs.tech", "ngspice", ".spiceinit"), BUILD)


def run_corners(prefix, netlist, names):
    """Figures named in names, for each corner, from the deck that netlist(library, vdd, temp) writes."""
    prepare_build()
    results = []
    for name, library, vdd, temp in CORNERS:
        deck = f"{prefix}_{name}.sp"
        with open(os.path.join(BUILD, deck), "w") as handle:
            handle.write(netlist(library, vdd, temp))
        result = subprocess.run(["ngspice", "-b", deck], cwd=BUILD, capture_output=True,
                                text=True, env=dict(os.environ, PDK="ihp-sg13g2"))
        if result.returncode != 0:
            sys.exit(f"ngspice failed on {deck}:\n{result.stderr[-2000:]}")
        values = {}
        for figure in names:
            found = re.findall(rf"^{figure} = (\S+)$", result.stdout, re.M)
            if len(found) != 1:
                sys.exit(f"{name}: measure {figure} missing")
            values[figure] = float(found[0])
        results.append((name, vdd, temp, values))
    return results


def write_table(filename, header, rows):
    path = os.path.join(BUILD, filename)
    with open(path, "w") as handle:
        handle.write(header + "\n" + "\n".join(rows) + "\n")
    print(f"wrote {path}")
