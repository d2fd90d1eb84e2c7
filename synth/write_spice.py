#!/usr/bin/env python3
import argparse
import json
import re
import sys

SUPPLIES = {"VPWR": "vdd18", "VPB": "vdd18", "VGND": "vss", "VNB": "vss"}
PORTS = ["clk", "rst_n", "pg", "phi", "phib", "done"]
SEQUENTIAL = re.compile(r"sky130_fd_sc_hd__(df|dl|edf|sdf|sedf)")

# Wire load estimate per net, for a block of about 400 um2 routed on li1 and met1
WIRE_BASE_FF = 1.0
WIRE_PER_SINK_FF = 1.0


# pin order and MOSFET count of every .subckt in the kit's SPICE file
def read_kit(path):
    orders = {}
    devices = {}
    cell = None
    lines = open(path).read().replace("\n+", " ").splitlines()
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cell = words[1]
            orders[cell] = words[2:]
            devices[cell] = 0
        elif words and words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words and words[0][0] in "Xx" and "fet" in words[-3 if len(words) > 3 else -1]:
            devices[cell] += 1
    return orders, devices


def natural(name):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", name)]


def fail(message):
    sys.exit(f"write_spice: {message}")


def net_names(module):
    # ports first, then public names, then private ones
    ranked = []
    for name, net in module["netnames"].items():
        if len(net["bits"]) != 1:
            fail(f"net {name} is a bus, run splitnets before writing")
        rank = 0 if name in module["ports"] else (2 if net.get("hide_name") else 1)
        ranked.append((rank, len(name), name, net["bits"][0]))
    names = {}
    for rank, _, name, bit in sorted(ranked):
        names.setdefault(bit, re.sub(r"[^A-Za-z0-9_]", "_", name))
    return names


def main():
    parser = argparse.ArgumentParser(description="Write mapped Yosys JSON as a SPICE subcircuit of kit cells.")
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--top", default="handover_seq")
    parser.add_argument("--command", default="make seq")
    args = parser.parse_args()

    module = json.load(open(args.json))["modules"][args.top]
    orders, devices = read_kit(args.kit_spice)
    names = net_names(module)

    if list(module["ports"]) != PORTS:
        fail(f"ports are {list(module['ports'])}, expected {PORTS}")

    # DRIVERS AND SINKS
    drivers = {}
    sinks = {}
    for port, info in module["ports"].items():
        if info["direction"] == "input":
            drivers[info["bits"][0]] = ("port", port)
    cells = sorted(module["cells"].items(), key=lambda item: natural(item[0]))
    for name, cell in cells:
        kind = cell["type"]
        if kind not in orders:
            fail(f"{name} is {kind}, which the kit's SPICE library does not define")
        for pin, bits in cell["connections"].items():
            if len(bits) != 1 or not isinstance(bits[0], int):
                fail(f"{name}.{pin} is tied to {bits}, map constants to tie cells first")
            direction = cell["port_directions"][pin]
            if direction == "output":
                if bits[0] in drivers:
                    fail(f"net {names[bits[0]]} has two drivers")
                drivers[bits[0]] = (name, pin)
            else:
                sinks.setdefault(bits[0], []).append((name, pin))

    # CHECKS
    for bit, loads in sinks.items():
        if bit not in drivers:
            fail(f"net {names[bit]} feeds {loads} and has no driver")
    for port, info in module["ports"].items():
        if info["direction"] == "output" and info["bits"][0] not in drivers:
            fail(f"output {port} has no driver")
    for name, cell in cells:
        signal_pins = [pin for pin in orders[cell["type"]] if pin not in SUPPLIES]
        if sorted(signal_pins) != sorted(cell["port_directions"]):
            fail(f"{cell['type']} pins differ between Liberty and SPICE")
        for pin, direction in cell["port_directions"].items():
            if direction != "output" and pin not in cell["connections"]:
                fail(f"input {name}.{pin} is left open")

    # The pump clocks must come from one gate whose inputs are register outputs.
    for port in ("phi", "phib"):
        gate, _ = drivers[module["ports"][port]["bits"][0]]
        if gate == "port" or SEQUENTIAL.match(module["cells"][gate]["type"]):
            fail(f"{port} is not driven by a gate")
        for pin, bits in module["cells"][gate]["connections"].items():
            if module["cells"][gate]["port_directions"][pin] == "input":
                source, _ = drivers[bits[0]]
                if source == "port" or not SEQUENTIAL.match(module["cells"][source]["type"]):
                    fail(f"{port} gate input {pin} is not a register output")

    # NETLIST
    lines = [
        f"* Generated from rtl/handover_seq.sv by `{args.command}` (synth/handover_seq.tcl, synth/write_spice.py).",
        "* Do not edit. The cells are the kit's sky130_fd_sc_hd subcircuits, included by the deck.",
        "",
        f".subckt {args.top} {' '.join(PORTS)} vdd18 vss",
    ]
    count = {}
    for name, cell in cells:
        kind = cell["type"]
        count[kind] = count.get(kind, 0) + 1
        nodes = []
        for pin in orders[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                nodes.append(names[cell["connections"][pin][0]])
            else:
                nodes.append(f"open_{name}_{pin}")
        lines.append(f"x{name} {' '.join(nodes)} {kind}")

    lines += ["", "* wire load estimate, 1 fF a net plus 1 fF a sink"]
    for bit in sorted(sinks, key=lambda bit: natural(names[bit])):
        farads = WIRE_BASE_FF + WIRE_PER_SINK_FF * len(sinks[bit])
        lines.append(f"cw_{names[bit]} {names[bit]} vss {farads:g}f")
    lines += [f".ends {args.top}", ""]

    with open(args.output, "w") as out:
        out.write("\n".join(lines))

    summary = ", ".join(f"{n} {kind.replace('sky130_fd_sc_hd__', '')}" for kind, n in sorted(count.items()))
    print(f"cells = {sum(count.values())}")
    print(f"mosfets = {sum(n * devices[kind] for kind, n in count.items())}")
    print(f"cell list: {summary}")


if __name__ == "__main__":
    main()
