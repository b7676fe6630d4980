#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# wirecap.py    extracted wiring capacitance at the tail nodes
# ----------------------------------------------------------------------------

import argparse
import re
import sys

CELL   = "clover_core"
SCALE  = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum]?)", re.IGNORECASE)


class WireError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading the netlist
# ----------------------------------------------------------------------------

def subcircuit(path, cell):
    """Numbered lines between '.subckt CELL' and its '.ends'."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WireError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise WireError(f"{path} is not a text file") from None

    bodies, body = [], None
    for number, line in enumerate(lines, start=1):
        fields = line.lower().split()
        if fields[:2] == [".subckt", cell.lower()]:
            if body is not None:
                raise WireError(f"{path}:{number}: .subckt {cell} inside another")
            body = []
        elif body is not None and fields[:1] == [".ends"]:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append((number, line))
    if body is not None:
        raise WireError(f"{path}: .subckt {cell} has no .ends")
    if not bodies:
        raise WireError(f"{path}: no subcircuit {cell}")
    if len(bodies) > 1:
        raise WireError(f"{path}: {len(bodies)} subcircuits named {cell}")
    return bodies[0]


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise WireError(f"{where}: not a capacitance '{text}'")
    farads = float(match.group(1)) * SCALE[match.group(2).lower()]
    if not farads > 0:
        raise WireError(f"{where}: capacitance '{text}' is not positive")
    return farads


def capacitors(path, cell=CELL):
    """Wiring capacitors of a cell as (name, net, net, farads)."""
    found = []
    for number, line in subcircuit(path, cell):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text[0] in "*+xX":
            continue
        fields = text.split()
        if not fields[0].lower().startswith("cw"):
            raise WireError(f"{where}: unexpected line '{text}'")
        if len(fields) != 4:
            raise WireError(f"{where}: {len(fields)} fields, expected 'Cw<n> NET NET value'")
        name, first, second, farads = fields
        if first == second:
            raise WireError(f"{where}: {name} has both ends on {first}")
        found.append((name, first, second, value(farads, where)))
    if not found:
        raise WireError(f"{path}: {cell} has no wiring capacitors (a schematic, not extracted)")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def at_net(found, net):
    return sum(farads for _, first, second, farads in found if net in (first, second))


def mismatch_pct(first, second):
    return abs(first - second) / ((first + second) / 2) * 100


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Wiring capacitance (fF) at P and Q of an extracted core, and their mismatch (%).")
    parser.add_argument("netlist", help="netlist holding the extracted cell, such as $SIGNOFF_DIR/cells.spice")
    parser.add_argument("--cell", default=CELL, help=f"subcircuit name (default {CELL})")
    args = parser.parse_args(argv)

    try:
        found = capacitors(args.netlist, args.cell)
        cp, cq = at_net(found, "P"), at_net(found, "Q")
        for net, farads in (("P", cp), ("Q", cq)):
            if farads == 0:
                raise WireError(f"{args.cell} has no wiring capacitor at {net}")
    except WireError as error:
        print(f"wirecap.py: error: {error}", file=sys.stderr)
        return 1

    print(f"cp_wire_ff = {cp * 1e15:.6g}")
    print(f"cq_wire_ff = {cq * 1e15:.6g}")
    print(f"wire_mismatch_pct = {mismatch_pct(cp, cq):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
