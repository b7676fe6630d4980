#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gmid.py    gm/ID sizing tables from kit DC sweeps
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

DEVICES = {
    "nfet_01v8":     ("n", (0.15, 0.25, 0.5, 1.0)),
    "pfet_01v8":     ("p", (0.15, 0.5, 1.0)),
    "nfet_01v8_lvt": ("n", (0.15, 0.5)),
    "pfet_01v8_lvt": ("p", (0.35, 1.0, 2.0)),
}

WIDTH       = 10.0
DIFFUSION   = 0.29
SUPPLY      = 1.8
VGS_STEP    = 0.005
VDS_VALUES  = (0.4, 0.9)
VDS_DELTA   = 0.01
TEMPERATURE = 27
CORNER      = "tt"
KIT         = "sky130A"
LIBRARY     = "libs.tech/combined/sky130.lib.spice"
MIN_POINTS  = 20
COLUMNS     = ("vds", "vgs", "id", "id_w", "gm", "gm_id", "gds", "cgg")
REQUIRED    = ("vds", "vgs", "id", "id_w", "gm", "gm_id", "gds")
OUT_DIR     = Path("build/gmid")


class GmidError(Exception):
    pass


# ----------------------------------------------------------------------------
# gm/ID from a swept ID
# ----------------------------------------------------------------------------

def gm_id_from_iv(vgs, current):
    """gm and gm/ID by second-order differences against vgs."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape:
        raise GmidError("vgs and id must be vectors of equal length")
    if vgs.size < MIN_POINTS:
        raise GmidError(f"{vgs.size} sweep points, need at least {MIN_POINTS}")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise GmidError("non-finite value in sweep")
    if np.any(np.diff(vgs) <= 0):
        raise GmidError("vgs is not strictly increasing")
    if np.any(current <= 0):
        raise GmidError("drain current is not positive at every point")

    # The slope of log(id) is used because it stays exact on exponential
    # subthreshold currents, where a plain difference of id reads low.
    gm_id = np.gradient(np.log(current), vgs, edge_order=2)
    return gm_id * current, gm_id


# ----------------------------------------------------------------------------
# Sweep and table files
# ----------------------------------------------------------------------------

def _read_numbers(path, separator):
    try:
        text = Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise GmidError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise GmidError(f"{path} is not a text file") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise GmidError(f"{path} is empty")

    def fields(line):
        parts = line.split(separator) if separator else line.split()
        return [part.strip() for part in parts]

    names = fields(lines[0][1])
    if len(set(names)) != len(names) or "" in names:
        raise GmidError(f"{path}: bad header '{lines[0][1].strip()}'")

    rows = []
    for number, line in lines[1:]:
        values = fields(line)
        if len(values) != len(names):
            raise GmidError(f"{path}:{number}: {len(values)} fields, header has {len(names)}")
        try:
            rows.append([float(value) for value in values])
        except ValueError:
            raise GmidError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < MIN_POINTS:
        raise GmidError(f"{path}: {len(rows)} data rows, need at least {MIN_POINTS}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise GmidError(f"{path}: non-finite value in data")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_sweep(path, names, rows=None):
    """Columns of an ngspice wrdata DC sweep, with the swept source first."""
    columns = _read_numbers(path, None)
    header = list(columns)
    missing = [name for name in names if name not in columns]
    if missing:
        raise GmidError(f"{path}: no column {', '.join(missing)} in header")
    sweep = columns[header[0]]
    if np.any(np.diff(sweep) <= 0):
        raise GmidError(f"{path}: swept voltage is not strictly increasing")
    if rows is not None and sweep.size != rows:
        raise GmidError(f"{path}: {sweep.size} rows, expected {rows}")
    return sweep, {name: columns[name] for name in names}


def read_table(path):
    """A table CSV split into one block of columns per vds."""
    columns = _read_numbers(path, ",")
    missing = [name for name in REQUIRED if name not in columns]
    if missing:
        raise GmidError(f"{path}: no column {', '.join(missing)} in header")

    blocks = {}
    for vds in np.unique(columns["vds"]):
        select = columns["vds"] == vds
        block = {name: values[select] for name, values in columns.items()}
        if block["vgs"].size < MIN_POINTS:
            raise GmidError(f"{path}: {block['vgs'].size} points at vds {vds:g}, "
                            f"need at least {MIN_POINTS}")
        if np.any(np.diff(block["vgs"]) <= 0):
            raise GmidError(f"{path}: vgs is not strictly increasing at vds {vds:g}")
        if np.any(block["id"] <= 0):
            raise GmidError(f"{path}: drain current is not positive at vds {vds:g}")
        blocks[round(float(vds), 6)] = block
    return blocks


def write_table(path, blocks):
    names = [name for name in COLUMNS if all(name in block for block in blocks)]
    with open(path, "w", encoding="ascii") as handle:
        handle.write(",".join(names) + "\n")
        for block in blocks:
            for row in zip(*(block[name] for name in names)):
                handle.write(",".join(f"{value:.9e}" for value in row) + "\n")


def table_path(directory, device, length):
    return Path(directory) / f"{device}_L{length:g}.csv"


def check_device(device, length=None):
    if device not in DEVICES:
        raise GmidError(f"unknown device '{device}' (known: {', '.join(DEVICES)})")
    lengths = DEVICES[device][1]
    if length is not None and not any(math.isclose(length, item) for item in lengths):
        raise GmidError(f"no table for {device} at L {length:g} "
                        f"(built: {', '.join(f'{item:g}' for item in lengths)})")


# ----------------------------------------------------------------------------
# ngspice sweeps
# ----------------------------------------------------------------------------

def drain_biases():
    """Each table vds with its neighbours for the gds difference."""
    return [round(vds + offset, 6) for vds in VDS_VALUES
            for offset in (-VDS_DELTA, 0.0, VDS_DELTA)]


def sweep_deck(device, length, library, stem):
    polarity = DEVICES[device][0]
    model = f"sky130_fd_pr__{device}"
    probe = f"@m.xm1.m{model}"
    area = WIDTH * DIFFUSION
    perimeter = 2 * (WIDTH + DIFFUSION)
    device_line = (f"xm1 d g s s {model} W={WIDTH:g} L={length:g} nf=1 "
                   f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} "
                   f"$ single 10 um finger, tables scale per um")

    # Sources are referred to the source node, so one sweep serves both polarities.
    if polarity == "n":
        bench = ["vsrc s 0 0",
                 "vgs g s 0",
                 f"vds d s {VDS_VALUES[0]}",
                 device_line]
    else:
        bench = [f"vsrc s 0 {SUPPLY}",
                 "vgs s g 0",
                 f"vds s d {VDS_VALUES[0]}",
                 device_line]

    vectors = f"i(vds) {probe}[cgg]"
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for vds in drain_biases():
        control += [f"alter vds dc = {vds:g}",
                    f"dc vgs 0 {SUPPLY} {VGS_STEP}",
                    f"wrdata {stem}_vds{vds:g}.txt {vectors}"]
    control.append("quit")

    return "\n".join([f"* gm/ID sweep {device} L={length:g}",
                      f".lib {library} {CORNER}",
                      ".options num_threads=1",
                      f".temp {TEMPERATURE}",
                      *bench,
                      f".save {vectors}",
                      ".control", *control, ".endc",
                      ".end", ""])


def build_one(device, length, library, directory):
    check_device(device, length)
    work = Path(directory) / "spice"
    work.mkdir(parents=True, exist_ok=True)
    stem = f"{device}_L{length:g}"
    deck = work / f"{stem}.sp"
    deck.write_text(sweep_deck(device, length, library, stem), encoding="ascii")
    for vds in drain_biases():
        (work / f"{stem}_vds{vds:g}.txt").unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True,
                                text=True, errors="replace", stdin=subprocess.DEVNULL)
    except OSError as error:
        raise GmidError(f"cannot run ngspice: {error.strerror}") from None
    log = result.stdout + result.stderr
    (work / f"{stem}.log").write_text(log, encoding="utf-8")
    if result.returncode != 0:
        raise GmidError(f"ngspice exited {result.returncode} on {deck} (see {stem}.log)")
    errors = [line.strip() for line in log.splitlines() if re.search(r"error", line, re.I)]
    if errors:
        raise GmidError(f"ngspice reported on {deck}: {errors[0]}")

    probe = f"@m.xm1.msky130_fd_pr__{device}[cgg]"
    rows = round(SUPPLY / VGS_STEP) + 1
    sweeps = {}
    for vds in drain_biases():
        sweep, columns = read_sweep(work / f"{stem}_vds{vds:g}.txt", ["i(vds)", probe], rows)
        # Both benches return drain current into the negative node of vds.
        sweeps[vds] = (sweep, -columns["i(vds)"], columns[probe])

    blocks = []
    for vds in VDS_VALUES:
        sweep, current, cgg = sweeps[round(vds, 6)]
        below = sweeps[round(vds - VDS_DELTA, 6)][1]
        above = sweeps[round(vds + VDS_DELTA, 6)][1]
        if not all(np.array_equal(sweeps[key][0], sweep) for key in sweeps):
            raise GmidError(f"{stem}: vgs points differ between drain biases")
        gm, gm_id = gm_id_from_iv(sweep, current)
        blocks.append({"vds": np.full(sweep.size, vds), "vgs": sweep, "id": current,
                       "id_w": current / WIDTH, "gm": gm, "gm_id": gm_id,
                       "gds": (above - below) / (2 * VDS_DELTA), "cgg": cgg})

    path = table_path(directory, device, length)
    write_table(path, blocks)
    return path


# ----------------------------------------------------------------------------
# Table points
# ----------------------------------------------------------------------------

def _branch(values, decreasing):
    """First index of the monotonic stretch that ends at the top of the sweep."""
    index = values.size - 1
    while index > 0 and ((values[index - 1] > values[index]) if decreasing
                         else (values[index - 1] < values[index])):
        index -= 1
    return index


def _locate(values, target, decreasing):
    """Fractional index of target on the top branch, or None outside it."""
    start = _branch(values, decreasing)
    branch = values[start:]
    if branch.size < 2 or not (branch.min() <= target <= branch.max()):
        return None
    steps = np.arange(start, values.size, dtype=float)
    if decreasing:
        return float(np.interp(target, branch[::-1], steps[::-1]))
    return float(np.interp(target, branch, steps))


def point_at(block, index):
    whole = min(int(index), block["vgs"].size - 2)
    fraction = index - whole
    point = {}
    for name, values in block.items():
        low, high = values[whole], values[whole + 1]
        if name in ("id", "id_w", "gds") and low > 0 and high > 0:
            point[name] = low * (high / low) ** fraction
        else:
            point[name] = low + fraction * (high - low)
    point["gm"] = point["gm_id"] * point["id"]
    point["gds_id"] = point["gds"] / point["id"]
    if "cgg" in point and point["cgg"] > 0:
        point["ft"] = point["gm"] / (2 * math.pi * point["cgg"])
    return point


def branch_top(block):
    """Highest gm/ID of the stretch where gm/ID falls steadily up to the last vgs."""
    return float(block["gm_id"][_branch(block["gm_id"], True)])


def lookup_gm_id(block, gm_id):
    """Point at a gm/ID on the strong-inversion side.

    Leakage and model seams make gm/ID rise again at low vgs on some devices, so
    only the steadily falling stretch that ends at the top of the sweep is used.
    """
    index = _locate(block["gm_id"], gm_id, True)
    if index is None:
        raise GmidError(f"gm/ID {gm_id:g} is outside {block['gm_id'][-1]:.3g} to "
                        f"{branch_top(block):.3g} 1/V")
    return point_at(block, index)


def lookup_id_w(block, id_w):
    """Point at a current density, interpolated in log(id)."""
    if not id_w > 0:
        raise GmidError(f"current density {id_w:g} A/um is not positive")
    log_density = np.log(block["id_w"])
    index = _locate(log_density, math.log(id_w), False)
    if index is None:
        start = _branch(log_density, False)
        raise GmidError(f"current density {id_w:g} A/um is outside "
                        f"{block['id_w'][start]:.3g} to {block['id_w'][-1]:.3g} A/um")
    return point_at(block, index)


def load_block(directory, device, length, vds):
    check_device(device, length)
    blocks = read_table(table_path(directory, device, length))
    key = round(vds, 6)
    if key not in blocks:
        raise GmidError(f"no sweep at vds {vds:g} V (have {', '.join(f'{v:g}' for v in blocks)})")
    return blocks[key]


def format_point(device, length, vds, point):
    lines = [("device", device, ""),
             ("l",      f"{length:g}", "um"),
             ("vds",    f"{vds:g}", "V"),
             ("vgs",    f"{point['vgs']:.4f}", "V"),
             ("id_w",   f"{point['id_w']:.4e}", "A/um"),
             ("gm_id",  f"{point['gm_id']:.3f}", "1/V"),
             ("gds_id", f"{point['gds_id']:.4f}", "1/V")]
    if "ft" in point:
        lines.append(("ft", f"{point['ft'] / 1e9:.2f}", "GHz"))
    return "\n".join(f"{name:<7} = {value} {unit}".rstrip() for name, value, unit in lines)


def format_table(device, length, vds, block):
    peak = branch_top(block)
    header = f"{'gm_id':>6} {'vgs':>7} {'id_w':>10} {'gds_id':>7} {'ft':>7}"
    units = f"{'1/V':>6} {'V':>7} {'uA/um':>10} {'1/V':>7} {'GHz':>7}"
    lines = [f"{device} L={length:g} um vds={vds:g} V", header, units]
    floor = float(block["gm_id"][-1])
    for target in range(2 * math.ceil(floor / 2), int(peak) + 1, 2):
        point = lookup_gm_id(block, float(target))
        ft = f"{point['ft'] / 1e9:7.2f}" if "ft" in point else f"{'-':>7}"
        lines.append(f"{target:6d} {point['vgs']:7.4f} {point['id_w'] * 1e6:10.4f} "
                     f"{point['gds_id']:7.4f} {ft}")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the kit devices.")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="run the ngspice sweeps and write the CSV tables")
    build.add_argument("--out", type=Path, default=OUT_DIR, help="table folder")
    build.add_argument("--device", help="one device only")
    build.add_argument("--length", type=float, help="one length only (um), with --device")
    build.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    build.add_argument("--kit", default=KIT)

    lookup = commands.add_parser("lookup", help="interpolate one table point")
    lookup.add_argument("device")
    lookup.add_argument("length", type=float, help="channel length (um)")
    target = lookup.add_mutually_exclusive_group(required=True)
    target.add_argument("--gm-id", type=float, help="gm/ID (1/V)")
    target.add_argument("--id-w", type=float, help="current density (A/um)")
    lookup.add_argument("--vds", type=float, default=VDS_VALUES[0], help="|VDS| (V)")
    lookup.add_argument("--dir", type=Path, default=OUT_DIR, help="table folder")

    table = commands.add_parser("table", help="print gm/ID steps of one table")
    table.add_argument("device")
    table.add_argument("length", type=float, help="channel length (um)")
    table.add_argument("--vds", type=float, default=VDS_VALUES[0], help="|VDS| (V)")
    table.add_argument("--dir", type=Path, default=OUT_DIR, help="table folder")

    args = parser.parse_args(argv)

    try:
        if args.command == "build":
            if args.length is not None and args.device is None:
                raise GmidError("--length needs --device")
            if args.device is not None:
                check_device(args.device, args.length)
            library = Path(args.pdk_root) / args.kit / LIBRARY
            if not library.is_file():
                raise GmidError(f"no model library {library}")
            args.out.mkdir(parents=True, exist_ok=True)
            jobs = [(device, length) for device, (_, lengths) in DEVICES.items()
                    for length in lengths
                    if args.device in (None, device)
                    and (args.length is None or math.isclose(args.length, length))]
            for device, length in jobs:
                print(build_one(device, length, library, args.out))
        elif args.command == "lookup":
            block = load_block(args.dir, args.device, args.length, args.vds)
            if args.gm_id is not None:
                point = lookup_gm_id(block, args.gm_id)
            else:
                point = lookup_id_w(block, args.id_w)
            print(format_point(args.device, args.length, args.vds, point))
        else:
            block = load_block(args.dir, args.device, args.length, args.vds)
            print(format_table(args.device, args.length, args.vds, block))
    except GmidError as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
