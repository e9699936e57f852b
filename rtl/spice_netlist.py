#!/usr/bin/env python3
# ==============================================================================
# spice_netlist.py  Yosys netlist to a SPICE subcircuit of kit cells
# ==============================================================================

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

# SPICE port of the control block for each RTL port bit, in subcircuit order
PORTS = [("CLK", "clk", 0), ("PD", "pd", 0), ("DHA", "digit_a_high", 0), ("DLA", "digit_a_low", 0),
         ("DHB", "digit_b_high", 0), ("DLB", "digit_b_low", 0)]
PORTS += [(f"DOUT{bit}", "dout", bit) for bit in range(9, -1, -1)]
PORTS += [("DVALID", "dvalid", 0), ("TRACK", "track", 0), ("SIGN", "sign_decision", 0), ("NULLING", "nulling", 0),
          ("SHORT", "output_short", 0), ("PRESET", "cmfb_preset", 0)]
SUPPLIES = {"VDD", "VSS"}


def read(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"spice_netlist.py: {path}: no such file")
    return path.read_text()


def kit_ports(path):
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)\s+(.*)$", read(path)):
        ports[match[1]] = match[2].split()
    return ports


def kit_devices(path):
    devices = {}
    cell = None
    for line in read(path).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1]
            devices[cell] = 0
        elif keyword == ".ends":
            cell = None
        elif cell and not keyword.startswith((".", "+")):
            devices[cell] += 1
    return devices


def placed_cells(path):
    """Instances of each cell in the COMPONENTS section of a DEF."""
    section = re.search(r"(?ms)^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", read(path))
    if not section:
        raise SystemExit(f"spice_netlist.py: {path} has no COMPONENTS section")
    kinds = re.findall(r"(?m)^\s*-\s+\S+\s+(\S+)", section[2])
    if len(kinds) != int(section[1]):
        raise SystemExit(f"spice_netlist.py: {path} lists {len(kinds)} components against {section[1]}")
    return Counter(kinds)


def layout_only(netlist, placed, kit, devices, top="ronta_control"):
    """Cells of the layout that the netlist leaves out, split by whether they have devices."""
    netlisted = Counter(cell["type"] for cell in netlist["modules"][top]["cells"].values())
    for kind in netlisted:
        if netlisted[kind] > placed[kind]:
            raise SystemExit(f"spice_netlist.py: {netlisted[kind]} {kind} in the netlist, {placed[kind]} in the layout")
    supply_only, dropped = [], Counter()
    for kind in sorted(placed):
        missing = placed[kind] - netlisted[kind]
        if not missing:
            continue
        if kind not in kit:
            raise SystemExit(f"spice_netlist.py: {kind} is not a kit cell")
        if not devices.get(kind):
            dropped[kind] = missing
        elif set(kit[kind]) <= SUPPLIES:
            supply_only += [kind] * missing
        else:
            raise SystemExit(f"spice_netlist.py: {missing} {kind} with devices and signal pins are in the layout only")
    return supply_only, dropped


def convert(netlist, kit, top="ronta_control", supply_only=()):
    module = netlist["modules"][top]
    names = {}
    by_rtl = {(rtl, bit): spice for spice, rtl, bit in PORTS}
    for name, port in module["ports"].items():
        for index, net in enumerate(port["bits"]):
            key = (name, index)
            if key not in by_rtl:
                raise SystemExit(f"spice_netlist.py: RTL port bit {name}[{index}] has no SPICE port")
            if net in names:
                raise SystemExit(f"spice_netlist.py: {names[net]} and {by_rtl[key]} are one net; give each port its own driver")
            names[net] = by_rtl[key]
    if len(names) != len(PORTS):
        raise SystemExit("spice_netlist.py: the RTL ports and the SPICE ports differ")

    def node(net):
        if net in ("0", "1"):
            raise SystemExit("spice_netlist.py: a constant reached a cell pin; map it to a tie cell")
        return names.get(net, f"n{net}")

    # Clock-tree dummy loads leave their output open, and such a pin gets a node of its own.
    def open_output(kind, pin):
        library = netlist["modules"].get(kind, {})
        return library.get("ports", {}).get(pin, {}).get("direction") == "output"

    lines = [f".subckt {top} " + " ".join(spice for spice, _, _ in PORTS) + " VDD VSS"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in kit:
            raise SystemExit(f"spice_netlist.py: {kind} is not a kit cell")
        pins = []
        for pin in kit[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits and open_output(kind, pin):
                pins.append(f"open{index}_{pin}")
                continue
            if not bits or len(bits) != 1:
                raise SystemExit(f"spice_netlist.py: pin {pin} of {name} ({kind}) is not connected once")
            pins.append(node(bits[0]))
        lines.append(f"x{index} " + " ".join(pins) + f" {kind}")

    for index, kind in enumerate(supply_only, start=len(module["cells"])):
        lines.append(f"x{index} " + " ".join(kit[kind]) + f" {kind}")
    lines.append(f".ends {top}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the synthesised or routed control logic as a SPICE subcircuit")
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--def", dest="layout", help="DEF of the routed logic, for the cells its Verilog leaves out")
    args = parser.parse_args()
    netlist = json.loads(read(args.json))
    kit = kit_ports(args.kit_spice)
    if not args.layout:
        header = ["* Generated by rtl/spice_netlist.py from the Yosys netlist; do not edit."]
        lines = convert(netlist, kit)
    else:
        supply_only, dropped = layout_only(netlist, placed_cells(args.layout), kit, kit_devices(args.kit_spice))
        lines = convert(netlist, kit, supply_only=supply_only)
        source = netlist["modules"]["ronta_control"].get("attributes", {}).get("src", args.json)
        kinds = ", ".join(f"{count} {kind}" for kind, count in sorted(dropped.items())) or "none"
        header = ["* Generated by rtl/spice_netlist.py from the routed netlist of the OpenROAD flow",
                  f"* ({Path(source.split(':')[0]).name} read back by Yosys) and its DEF; do not edit.",
                  f"* {len(lines) - 2} cell instances. Left out: {sum(dropped.values())} physical-only cells",
                  f"* without devices in the kit's SPICE library ({kinds})."]
    Path(args.output).write_text("\n".join(header + lines) + "\n")


if __name__ == "__main__":
    sys.exit(main())
