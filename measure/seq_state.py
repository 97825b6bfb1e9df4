#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# seq_state.py    Start the kit-cell sequencer in a given state
# -----------------------------------------------------------------------------
"""Write .ic lines that start the sequencer's kit-cell netlist in a given state
(python3 -m measure.seq_state NETLIST PREFIX NAME=VALUE ... > OUT).

Every flip-flop must be set, and every NAME must set one: a flip-flop whose output is
neither a named signal nor inverted into one, or a NAME that sets none, stops the script.
"""
import re
import sys

# Pin orders of the kit's SPICE subcircuits. sg13g2_dfrbpq_1 holds its bit on the slave
# node net5, which Q follows, with net2 its complement.
FLOP = "sg13g2_dfrbpq_1"
FLOP_PINS = ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
INVERTER = "sg13g2_inv_1"
INVERTER_PINS = ["Y", "A", "VDD", "VSS"]


class StateError(Exception):
    """The state cannot be set on this netlist."""


def read_cells(path):
    """Instances of the netlist as (name, cell, {pin: net}) for the flip-flops and inverters."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise StateError(f"cannot read netlist {path}: {e}") from None
    cells = []
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        cell, nets = fields[-1], fields[1:-1]
        pins = {FLOP: FLOP_PINS, INVERTER: INVERTER_PINS}.get(cell)
        if pins is None:
            continue
        if len(nets) != len(pins):
            raise StateError(f"{fields[0]}: {len(nets)} nets for the {len(pins)} pins of {cell}")
        cells.append((fields[0], cell, dict(zip(pins, nets))))
    if not any(cell == FLOP for _, cell, _ in cells):
        raise StateError(f"{path}: no {FLOP} in the netlist")
    return cells


def bit(net, values, used):
    """The value that a signal's net carries: NAME or bit k of NAME_k; None if not named."""
    if net in values:
        used.add(net)
        return values[net] & 1
    m = re.fullmatch(r"(\w+)_(\d+)", net)
    if m and m.group(1) in values:
        used.add(m.group(1))
        return (values[m.group(1)] >> int(m.group(2))) & 1
    return None


def flop_values(cells, values):
    """{flip-flop instance: bit} for every flip-flop of the netlist."""
    used = set()
    inverted = {pins["A"]: pins["Y"] for _, cell, pins in cells if cell == INVERTER}
    out = {}
    for name, cell, pins in cells:
        if cell != FLOP:
            continue
        q = pins["Q"]
        b = bit(q, values, used)
        if b is None and q in inverted:
            b = bit(inverted[q], values, used)
            b = None if b is None else 1 - b
        if b is None:
            raise StateError(f"{name}: its output {q} is no named signal, nor inverted into one")
        out[name] = b
    if unused := sorted(set(values) - used):
        raise StateError(f"no flip-flop holds {', '.join(unused)}")
    return out


def ic_lines(state, prefix):
    lines = []
    for name, b in state.items():
        high, low = ("{vdd}", "0") if b else ("0", "{vdd}")
        lines.append(f".ic v({prefix}.{name}.net5)={high} v({prefix}.{name}.net2)={low}")
    return lines


def main():
    if len(sys.argv) < 4:
        print(__doc__.splitlines()[1].strip(" ()"))
        sys.exit(2)
    netlist, prefix = sys.argv[1], sys.argv[2]
    try:
        values = {}
        for arg in sys.argv[3:]:
            name, _, value = arg.partition("=")
            if not name or not re.fullmatch(r"\d+", value):
                raise StateError(f"{arg}: expected NAME=VALUE with a whole number")
            values[name] = int(value)
        state = flop_values(read_cells(netlist), values)
    except StateError as e:
        print(f"seq_state: {e}", file=sys.stderr)
        sys.exit(1)
    print(f"* {len(state)} flip-flops of {netlist} set by measure/seq_state.py: " + " ".join(sys.argv[3:]))
    print("\n".join(ic_lines(state, prefix)))


if __name__ == "__main__":
    main()
