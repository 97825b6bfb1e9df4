#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# seq_spice.py    Yosys JSON netlist to kit-cell SPICE
# -----------------------------------------------------------------------------
import argparse
import json
import re
import sys

SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


# ---- Kit cell pin order --------------------------------------------------------

def kit_pins(path):
    """{cell: [pins in .subckt order]} from the kit's standard-cell SPICE."""
    pins = {}
    with open(path) as f:
        lines = []
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError(f"{path}: no .subckt lines")
    return pins


# ---- Net names -----------------------------------------------------------------

def clean(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def port_list(module):
    """[(spice pin, bit, direction)] in declaration order, buses MSB first."""
    pins = []
    for name, port in module["ports"].items():
        bits = port["bits"]
        direction = port["direction"]
        if direction not in ("input", "output"):
            raise NetlistError(f"port {name}: direction {direction} not supported")
        if len(bits) == 1:
            pins.append((clean(name), bits[0], direction))
        else:
            offset = port.get("offset", 0)
            for i in reversed(range(len(bits))):
                pins.append((f"{clean(name)}_{i + offset}", bits[i], direction))
    return pins


def net_names(module, pins):
    names = {}
    for pin, bit, _ in pins:
        if isinstance(bit, str):
            raise NetlistError(f"port {pin} is tied to constant '{bit}' with no tie cell")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin} share one net")
        names[bit] = pin
    taken = set(names.values()) | set(SUPPLIES)
    for name, net in sorted(module.get("netnames", {}).items()):
        if net.get("hide_name"):
            continue
        bits = net["bits"]
        for i, bit in enumerate(bits):
            if isinstance(bit, str) or bit in names:
                continue
            candidate = clean(name) if len(bits) == 1 else f"{clean(name)}_{i + net.get('offset', 0)}"
            if candidate not in taken:
                names[bit] = candidate
                taken.add(candidate)
    return names


def net(names, bit):
    if isinstance(bit, str):
        raise NetlistError(f"constant '{bit}' on a cell pin: run hilomap first")
    if bit not in names:
        names[bit] = f"n{bit}"
    return names[bit]


# ---- Writer --------------------------------------------------------------------

def write(design, pins_of, top=None):
    modules = design.get("modules")
    if not isinstance(modules, dict) or not modules:
        raise NetlistError("no modules in the JSON netlist")
    if top is None:
        tops = [n for n, m in modules.items() if m.get("attributes", {}).get("top")]
        if len(tops) != 1:
            raise NetlistError("no single top module: name it with --top")
        top = tops[0]
    if top not in modules:
        raise NetlistError(f"module {top} not in the JSON netlist")
    module = modules[top]

    ports = port_list(module)
    names = net_names(module, ports)
    driven = {bit for _, bit, d in ports if d == "input"}
    used = set()
    lines = [f"* {top}: kit-cell netlist written from Yosys JSON by seq_spice.py",
             ".subckt " + " ".join([top, *SUPPLIES] + [p for p, _, _ in ports])]

    for index, (name, cell) in enumerate(sorted(module["cells"].items()), 1):
        kind = cell["type"]
        if kind not in pins_of:
            raise NetlistError(f"cell {name}: {kind} is not a kit cell")
        connections = cell["connections"]
        directions = cell.get("port_directions", {})
        for pin in connections:
            if pin not in pins_of[kind]:
                raise NetlistError(f"cell {name}: {kind} has no pin {pin}")
        nodes = []
        for pin in pins_of[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = connections.get(pin)
            if not bits:
                if directions.get(pin) != "output":
                    raise NetlistError(f"cell {name}: input {kind}.{pin} is not connected")
                nodes.append(f"nc{index}_{pin}")
                continue
            if len(bits) != 1:
                raise NetlistError(f"cell {name}: pin {pin} has {len(bits)} bits")
            nodes.append(net(names, bits[0]))
            if directions.get(pin) == "output":
                if bits[0] in driven:
                    raise NetlistError(f"net {names[bits[0]]} has two drivers")
                driven.add(bits[0])
            else:
                used.add(bits[0])
        label = f"x{index}" if cell.get("hide_name") else f"x{clean(name)}"
        lines.append(" ".join([label, *nodes, kind]))

    for pin, bit, direction in ports:
        if direction == "output" and bit not in driven:
            raise NetlistError(f"output {pin} has no driver")
    for bit in used - driven:
        raise NetlistError(f"net {names[bit]} has no driver")

    lines.append(".ends " + top)
    return "\n".join(lines) + "\n", len(module["cells"])


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("out")
    parser.add_argument("--top")
    args = parser.parse_args(argv)
    try:
        with open(args.json) as f:
            design = json.load(f)
        text, cells = write(design, kit_pins(args.kit_spice), args.top)
    except (OSError, ValueError, KeyError, TypeError, NetlistError) as error:
        print(f"seq_spice: {error}", file=sys.stderr)
        return 1
    with open(args.out, "w") as f:
        f.write(text)
    print(f"cells = {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
