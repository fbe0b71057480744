#!/usr/bin/env python3
import argparse
import json
import os
import re
import sys

TOP = "brevflight_ctrl"
SUBCIRCUIT = "brevflight_ctrl_gates"
PORTS = (
    ["CLK", "RST_N", "START", "STARTED", "STOPPED", "CMP",
     "HOLD", "INT_RST", "CLR", "SAMPLE", "CMP_CLK"]
    + [f"B{i}" for i in range(9, -1, -1)]
    + [f"CODE{i}" for i in range(9, -1, -1)]
    + ["DONE", "NORET", "OVERRUN", "VDD", "VSS"]
)
SUPPLIES = ("VDD", "VSS")
PORT_BUFFER = "sg13g2_buf_1"
FANOUT_BUFFER = "sg13g2_buf_8"
FANOUT_LIMIT = 16


def kit_port_order(spice_path):
    order = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                order[fields[1]] = fields[2:]
    return order


def spice_port_name(name, index, width):
    return f"{name}{index}" if width > 1 else name


def net_names(module):
    names = {}

    # PORTS FIRST
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = spice_port_name(name, index, width)

    # THEN PUBLIC WIRES
    for name, net in sorted(module["netnames"].items()):
        if net.get("hide_name", 0):
            continue
        clean = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        width = len(net["bits"])
        for index, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"{clean}_{index}" if width > 1 else clean
    return names


def convert(json_path, kit_spice, out_path):
    with open(json_path) as handle:
        design = json.load(handle)
    module = design["modules"][TOP]
    kit = kit_port_order(kit_spice)
    names = net_names(module)

    def net(bit):
        if not isinstance(bit, int):
            raise SystemExit(f"constant {bit!r} on a cell pin; tie cells are missing")
        return names.get(bit, f"n{bit}")

    lines = [f".subckt {SUBCIRCUIT} " + " ".join(PORTS)]
    used = {}

    # HIGH-FANOUT NETS
    # The gated clock reaches over 40 flip-flops, which one and2_1 drives with
    # edges near 1 ns. Each internal net past the limit gets a buf_8 in place
    # of a clock tree, so the power bench sees realistic edges.
    port_bits = {bit for port in module["ports"].values() for bit in port["bits"]}
    fanout = {}
    for cell in module["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"][pin] == "input":
                for bit in bits:
                    fanout[bit] = fanout.get(bit, 0) + 1
    buffered = {bit for bit, count in fanout.items()
                if count > FANOUT_LIMIT and bit not in port_bits and isinstance(bit, int)}
    for bit in sorted(buffered):
        lines.append(f"Xfanout_{net(bit)} {net(bit)}_buffered {net(bit)} VDD VSS {FANOUT_BUFFER}")
        used[FANOUT_BUFFER] = used.get(FANOUT_BUFFER, 0) + 1

    # CELL INSTANCES
    for number, (instance, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"{instance}: {kind} is not a kit cell")
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
            else:
                bits = cell["connections"].get(pin)
                if bits is None or len(bits) != 1:
                    raise SystemExit(f"{instance}: pin {pin} of {kind} is not connected")
                name = net(bits[0])
                if bits[0] in buffered and cell["port_directions"][pin] == "input":
                    name += "_buffered"
                pins.append(name)
        lines.append(f"Xcell{number} " + " ".join(pins) + f" {kind}")
        used[kind] = used.get(kind, 0) + 1

    # OUTPUTS SHARING A NET
    # A subcircuit port is one node, so an output whose net is already another
    # port (INT_RST and CLR come from one register) gets its own kit buffer.
    taken = {}
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for index, bit in enumerate(port["bits"]):
            port_name = spice_port_name(name, index, width)
            if port_name not in PORTS:
                raise SystemExit(f"port {port_name} is not in the fixed port order")
            if bit in taken and port["direction"] == "output":
                lines.append(f"Xport_{port_name.lower()} {port_name} {taken[bit]} VDD VSS {PORT_BUFFER}")
                used[PORT_BUFFER] = used.get(PORT_BUFFER, 0) + 1
            elif not isinstance(bit, int):
                raise SystemExit(f"port {port_name} is tied to a constant")
            else:
                taken[bit] = port_name
    lines.append(f".ends {SUBCIRCUIT}")

    with open(out_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return used


def main():
    parser = argparse.ArgumentParser(description="Yosys JSON netlist to a SPICE subcircuit of kit cells")
    parser.add_argument("json_netlist")
    parser.add_argument("spice_netlist")
    parser.add_argument("--kit-spice", default=os.path.join(
        os.environ.get("PDK_ROOT", "/opt/pdk"),
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    args = parser.parse_args()
    used = convert(args.json_netlist, args.kit_spice, args.spice_netlist)
    for kind in sorted(used):
        print(f"{kind} {used[kind]}")
    print(f"cells {sum(used.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
