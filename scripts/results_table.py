"""Prints the README's table of results from a signoff run: each row's worst corner and verdict."""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.transfer import worst

LIMITS = "signoff/brevflight.limits.toml"
CORE_SCHEMATICS = ("circuits/t2v_core.spice", "circuits/integrator.spice", "circuits/sample_hold.spice")
COMMAND_SOURCES = {
    "model": "model, block benches on the extracted core and comparator",
    "logic": "RTL and model",
    "flow": "routed logic",
}


def netlist(deck_text):
    """Which drawn cells a deck simulates extracted: t2v_core unless it includes a schematic of it, and the comparator."""
    lines = deck_text.splitlines()
    comparator = ".include circuits/brevflight.spice" in deck_text or any(
        line.startswith("X") and line.split()[-1] == "comparator" for line in lines)
    if any(f".include {path}" in deck_text for path in CORE_SCHEMATICS):
        return "schematic core, extracted comparator" if comparator else "schematic"
    core = ".include circuits/brevflight.spice" in deck_text or "t2v_core" in deck_text
    if core and comparator:
        return "extracted core and comparator"
    if core:
        return "extracted core"
    if comparator:
        return "extracted comparator"
    return "schematic"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, such as build/signoff/brevflight")
    parser.add_argument("--command", default="make check")
    parser.add_argument("--every-corner", action="store_true",
                        help="an RST list-table of every row at every corner, for the datasheet")
    args = parser.parse_args()

    rows = tomllib.loads(Path(LIMITS).read_text())["spec"]
    config = tomllib.loads(Path("signoff/brevflight.toml").read_text())
    project = config.get("spec", [])
    verdicts = {}
    for line in (Path(args.run) / "spec" / "table.md").read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 8:
            verdicts[cells[0]] = cells[-1]
    values = {}
    with open(Path(args.run) / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    sources = {bench["name"]: netlist(Path(bench["deck"]).read_text()) if "deck" in bench
               else COMMAND_SOURCES.get(bench["name"], "command") for bench in config.get("bench", [])}
    if args.every_corner:
        every_corner(rows + project, values, sources)
        return

    print(f"From `{args.command}` ({Path(args.run) / 'spec'}).")
    print("The corner is where the row has the least margin. A row with no figure was not built yet.")
    print("The netlist column says which drawn cells the bench simulates extracted (t2v_core and the comparator), every other block from its schematic.")
    print()
    print("| row | limit | worst | corner | netlist | signoff's verdict |")
    print("| --- | --- | --- | --- | --- | --- |")
    for row in rows + project:
        limit = ", ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                            if key in row)
        if row.get("stretch"):
            limit += " (stretch)"
        unit = row.get("unit", "")
        found = values.get(row["name"], [])
        # a mismatch row gives two values at one place (mean less and plus three sigma)
        numbers = {}
        for count, record in enumerate(found):
            try:
                numbers[(record["where"], count)] = float(record["value"])
            except ValueError:
                sys.exit(f"{row['name']}: garbled value {record['value']!r} at {record['where']}")
        verdict = verdicts.get(row.get("about", ""), "not in the run's table")
        bench = row["figure"].split(".")[0]
        source = sources.get(bench, "")
        if not numbers:
            print(f"| {row['name']} | {limit} {unit} | none | | {source} | {verdict} |")
            continue
        (corner, _), value = worst(numbers, limit_min=row.get("min"), limit_max=row.get("max"))
        print(f"| {row['name']} | {limit} {unit} | {value:g} | {corner} | {source} | {verdict} |")


def every_corner(rows, values, sources):
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ("row", "limit", "corner", "figure", "source"):
        print(f"   {'*' if cell == 'row' else ' '} - {cell}")
    for row in rows:
        limit = ", ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most"))
                          if key in row)
        limit += f" {row.get('unit', '')}" + (" (stretch)" if row.get("stretch") else "")
        found = values.get(row["name"], [])
        if not found:
            found = [{"where": "not run", "value": "none"}]
        for record in found:
            print(f"   * - {row['name']}")
            print(f"     - {limit}")
            print(f"     - {record['where']}")
            print(f"     - {record['value']}")
            print(f"     - {sources.get(row['figure'].split('.')[0], '')}")


if __name__ == "__main__":
    main()
