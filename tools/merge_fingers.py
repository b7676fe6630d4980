#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# merge_fingers.py    parallel fingers of an extracted block as one device
# ----------------------------------------------------------------------------
"""Magic extracts every finger of a drawn transistor as a device of its own.
Fingers alike in model, length, width, junctions, gate and body, on the same
two diffusion nets, become one kit device with m copies: one evaluation
stands for them all. The kit's corner shifts depend on each instance's own
width, so fingers are not folded into one wide device with nf, which moves
the threshold at ss and ff. mult = m keeps the mismatch of the copies that
of their total area. A device whose four terminals are one net carries no
current and is left out. Every other line, the wiring capacitors among them,
is copied as it is.

With the schematic given, a merged transistor or a resistor takes the name
of the one schematic device of the same model and length on the same nets
(with _2, _3 for further groups of it), so that noise and operating-point
reports name devices as the schematic does. Nets are compared by name, which
holds where every net of the schematic's devices is a port or a labelled net
of the layout."""

import argparse
import re
import sys

FIELD = re.compile(r"(\w+)=(\S+)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+0-9.eE]+?)(meg|[tgkmunpf])?$", re.I)


def number(text):
    """A SPICE number, with its scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def parse(line):
    words = line.split()
    nets, model = words[1:5], words[5]
    values = dict(FIELD.findall(line))
    return nets, model, {key: number(value) for key, value in values.items()}


def is_transistor(line):
    words = line.split()
    return (len(words) > 6 and words[0][0] in "Xx" and "fet" in words[5]
            and "nf=" not in line)


def schematic_names(path, cell):
    """Schematic devices of one subcircuit, by model, length and nets."""
    names, inside = {}, False
    for line in open(path).read().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell.lower()
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx" and device_key(words):
            names.setdefault(device_key(words), []).append(words[0])
    return names


def device_key(words):
    """Model, length and nets of a transistor or a resistor, case aside."""
    lower = [word.lower() for word in words]
    models = [index for index, word in enumerate(lower) if word.startswith("sky130_fd_pr__")]
    if not models:
        return None
    model = models[0]
    values = dict(FIELD.findall(" ".join(lower)))
    if "fet" in lower[model] and model == 5:
        drain, gate, source, body = lower[1:5]
        return (lower[model], round(number(values["l"]), 3), gate, body, frozenset((drain, source)))
    if "__res_" in lower[model]:
        return (lower[model], frozenset(lower[1:3]))
    return None


def rename(line, names, used):
    words = line.split()
    key = device_key(words)
    matches = names.get(key, []) if key else []
    if len(matches) != 1:
        return line
    name = matches[0]
    used[name] = used.get(name, 0) + 1
    if used[name] > 1:
        name = f"{name}_{used[name]}"
    return " ".join([name] + words[1:])


def merge(lines):
    kept, groups, order = [], {}, []
    dropped = 0
    for line in lines:
        if not is_transistor(line):
            kept.append(line)
            continue
        (drain, gate, source, body), model, values = parse(line)
        if drain == gate == source == body:
            dropped += 1
            continue
        junctions = [values.get(key, 0.0) for key in ("ad", "as", "pd", "ps")]
        if source < drain:
            drain, source = source, drain
            junctions = [junctions[1], junctions[0], junctions[3], junctions[2]]
        key = (model, values["l"], values["w"], gate, body, drain, source, tuple(junctions))
        if key not in groups:
            groups[key] = 0
            order.append(key)
        groups[key] += 1
    devices = []
    for index, key in enumerate(order):
        model, length, width, gate, body, drain, source, junctions = key
        ad, as_, pd, ps = junctions
        copies = f" m={groups[key]} mult={groups[key]}" if groups[key] > 1 else ""
        devices.append(
            f"XF{index} {drain} {gate} {source} {body} {model} w={width:.6g} l={length:.6g} "
            f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}{copies}")
    return kept, devices, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("extracted", help="Magic's netlist of one block")
    parser.add_argument("merged", help="netlist to write")
    parser.add_argument("--schematic", help="the block's schematic, for device names")
    args = parser.parse_args()

    lines = open(args.extracted).read().splitlines()
    fingers = sum(is_transistor(line) for line in lines)
    if fingers == 0:
        sys.exit(f"merge_fingers: no transistor in {args.extracted}")
    kept, devices, dropped = merge(lines)
    if args.schematic:
        cell = next(line.split()[1] for line in lines if line.lower().startswith(".subckt"))
        names, used = schematic_names(args.schematic, cell), {}
        devices = [rename(line, names, used) for line in devices]
        kept = [rename(line, names, used) if line[:1] in "Xx" else line for line in kept]
    end = max(index for index, line in enumerate(kept) if line.lower().startswith(".ends"))
    header = [f"* {args.merged}: written by tools/merge_fingers.py from {args.extracted}",
              f"* {fingers} extracted fingers as {len(devices)} kit devices with copies, {dropped} with one net on every terminal left out"]
    with open(args.merged, "w") as out:
        out.write("\n".join(header + kept[:end] + devices + kept[end:]) + "\n")
    print(f"merge_fingers: {args.merged}, {fingers} fingers as {len(devices)} devices, {dropped} left out")


if __name__ == "__main__":
    main()
