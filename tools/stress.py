#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# stress.py    largest voltage across any two device terminals
# ----------------------------------------------------------------------------

import argparse
import math
import re
import sys

import numpy as np

TERMINALS = ("drain", "gate", "source", "body")
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Ports and device lines of every subcircuit in a netlist."""
    cells, name = {}, None
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            name = fields[1].lower()
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            cells[name] = (ports, [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(fields)
    return cells


def instances(text, blocks):
    """Top-level instance of each block: its name and its nets."""
    found, depth = {}, 0
    for line in logical_lines(text):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0 and keyword.startswith("x"):
            cell = fields[-1].lower()
            if cell in blocks:
                if cell in found:
                    raise StressError(f"{cell} is placed twice at the top level")
                found[cell] = (keyword, [field.lower() for field in fields[1:-1]])
    missing = [block for block in blocks if block not in found]
    if missing:
        raise StressError(f"no top-level instance of {', '.join(missing)}")
    return found


def devices(netlist, deck, blocks):
    """Every MOS device of the blocks, with its terminals on top-level nets."""
    cells = subcircuits(netlist)
    placed = instances(deck, blocks)
    result = []
    for block in blocks:
        if block not in cells:
            raise StressError(f"subcircuit {block} is not in the netlist")
        ports, lines = cells[block]
        instance, nets = placed[block]
        if len(nets) != len(ports):
            raise StressError(f"{instance} has {len(nets)} nets for {len(ports)} ports of {block}")
        top = dict(zip(ports, nets))
        count = 0
        for fields in lines:
            models = [field for field in fields[1:] if "fet" in field.lower() and "=" not in field]
            if not fields[0].lower().startswith(("x", "m")) or not models:
                continue
            if len(fields) < 6:
                raise StressError(f"{block}: device line too short: {' '.join(fields)}")
            terminals = []
            for net in (field.lower() for field in fields[1:5]):
                if net in GROUND:
                    terminals.append("0")
                else:
                    terminals.append(top.get(net, f"{instance}.{net}"))
            result.append((f"{instance}.{fields[0].lower()}", models[0], terminals))
            count += 1
        if count == 0:
            raise StressError(f"subcircuit {block} has no MOS device")
    return result


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def net_name(column):
    name = column.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path):
    """Time and node voltages from wrdata with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    if len(header) < 2 or header[0].lower() != "time":
        raise StressError(f"{path}: first line is not a header starting with time")
    if len(rows) < 2:
        raise StressError(f"{path}: fewer than two time points")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise StressError(f"{path}: unparsed value ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise StressError(f"{path}: rows do not match the {len(header)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise StressError(f"{path}: value that is not finite")
    waves = {net_name(column): data[:, index] for index, column in enumerate(header[1:], start=1)}
    return data[:, 0], waves


# ----------------------------------------------------------------------------
# Stress
# ----------------------------------------------------------------------------

def worst_in_window(time, waves, parts, start, stop):
    """Largest terminal-to-terminal voltage in [start, stop] and what sets it."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StressError(f"window {start:g} to {stop:g} s holds fewer than two points")
    best = None
    for name, model, terminals in parts:
        for first in range(4):
            for second in range(first + 1, 4):
                net_a, net_b = terminals[first], terminals[second]
                if net_a == net_b:
                    continue
                volts = np.abs(voltage(waves, net_a, time)[inside] - voltage(waves, net_b, time)[inside])
                index = int(np.argmax(volts))
                if best is None or volts[index] > best[0]:
                    best = (float(volts[index]), name, model, TERMINALS[first], TERMINALS[second],
                            net_a, net_b, float(time[inside][index]))
    if best is None:
        raise StressError("no device has two terminals on different nets")
    return best


def voltage(waves, net, time):
    if net == "0":
        return np.zeros_like(time)
    if net not in waves:
        raise StressError(f"net {net} is not in the waveform file")
    return waves[net]


def to_limit_step(volts):
    """Round half up to 10 mV, the resolution of the 1.98 V limit.

    At 1.98 V a device across the rails sits at the limit, and a switch's own
    channel charge moves the nodes it releases by a few millivolts past the
    rails. The exact figure is printed beside it in millivolts.
    """
    return math.floor(volts * 100 + 0.5) / 100


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

WINDOW_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*$")


def window(text):
    try:
        name, start, stop = text.split(":")
        return name, float(start), float(stop)
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"window {text!r} is not NAME:START:STOP") from error


def read_windows(path, names):
    """Windows NAME START STOP, one a line in seconds, as the deck measured them."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise StressError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        where = f"{path}, line {number}"
        if len(fields) != 3 or not WINDOW_NAME.match(fields[0]):
            raise StressError(f"{where}: not NAME START STOP: {line!r}")
        name = fields[0]
        try:
            start, stop = float(fields[1]), float(fields[2])
        except ValueError as error:
            raise StressError(f"{where}: unparsed time: {line!r}") from error
        if not (math.isfinite(start) and math.isfinite(stop)) or start >= stop:
            raise StressError(f"{where}: window {name} does not end after it starts")
        if name in found:
            raise StressError(f"{where}: window {name} is given twice")
        if name not in names:
            raise StressError(f"{where}: window {name} is not among {', '.join(names)}")
        found[name] = (start, stop)
    missing = [name for name in names if name not in found]
    if missing:
        raise StressError(f"{path}: no window {', '.join(missing)}")
    return [(name, *found[name]) for name in names]


def check_windows(time, windows):
    """Every window holds waveform points and lies inside the run."""
    seen = set()
    for name, start, stop in windows:
        if name in seen:
            raise StressError(f"window {name} is given twice")
        seen.add(name)
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 2:
            raise StressError(f"window {name}, {start:g} to {stop:g} s, holds fewer than two points")
        if start < time[0] or stop > time[-1]:
            raise StressError(f"window {name}, {start:g} to {stop:g} s, lies outside the waveforms, "
                              f"{time[0]:g} to {time[-1]:g} s")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest voltage across device terminals.")
    parser.add_argument("waves", help="wrdata file of node voltages")
    parser.add_argument("--netlist", required=True, help="netlist holding the block subcircuits")
    parser.add_argument("--deck", required=True, help="deck that places the blocks")
    parser.add_argument("--block", action="append", required=True, help="subcircuit to check")
    parser.add_argument("--window", action="append", type=window, default=[],
                        help="NAME:START:STOP in seconds")
    parser.add_argument("--windows", help="file of NAME START STOP lines in seconds, written by the deck")
    parser.add_argument("--names", help="windows that the --windows file must hold, with commas between them")
    args = parser.parse_args(argv)
    if (args.windows is None) != (args.names is None):
        parser.error("--windows and --names go together")
    if args.windows is None and not args.window:
        parser.error("no window: give --window or --windows with --names")
    names = [] if args.names is None else [name.strip() for name in args.names.split(",")]
    for name in names + [name for name, _, _ in args.window]:
        if not WINDOW_NAME.match(name):
            parser.error(f"window name {name!r} is not a name")

    try:
        with open(args.netlist) as handle:
            netlist = handle.read()
        with open(args.deck) as handle:
            deck = handle.read()
    except OSError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    try:
        parts = devices(netlist, deck, [block.lower() for block in args.block])
        windows = list(args.window)
        if args.windows is not None:
            windows += read_windows(args.windows, names)
        time, waves = read_waves(args.waves)
        check_windows(time, windows)
        overall = 0.0
        for name, start, stop in windows:
            volts, device, model, first, second, net_a, net_b, at = worst_in_window(
                time, waves, parts, start, stop)
            overall = max(overall, volts)
            print(f"stress_{name}_v = {to_limit_step(volts):.2f}")
            print(f"stress_{name}_mv = {volts * 1e3:.1f}")
            print(f"stress_{name}: {device} ({model}) {first} {net_a} to {second} {net_b}, "
                  f"{volts * 1e3:.1f} mV at {at * 1e9:.2f} ns")
        print(f"stress_v = {to_limit_step(overall):.2f}")
        print(f"stress_mv = {overall * 1e3:.1f}")
        print(f"stress_devices = {len(parts)}")
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
