#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# curves.py    datasheet plots from recorded runs
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from fft import ToneError, read_wrdata, tone

ROOT = Path(__file__).resolve().parents[1]

# figure format
WIDTH_IN       = 5.0
HEIGHT_IN      = 3.2
DPI            = 100
FONT_PT        = 8
FOOTER_PT      = 6
FOOTER_CHARS   = 92
FOOTER_LINE_IN = 0.11

# operating point of the benches
IF_HZ            = 10e6
LO_HZ            = 2.45e9
TYPICAL_RF_MHZ   = 2460.0
NOMINAL_LO_MV    = 600.0
GAIN_WINDOW      = (400e-9, 600e-9)
TWO_TONE_WINDOW  = (400e-9, 1400e-9)
TWO_TONE_MV      = 20.0
TWO_TONE_IF_HZ   = (10e6, 11e6)
SPECTRUM_TOP_HZ  = 25e6
WAKE_CORNERS     = ("tt", "ss_cold")
WAKE_FINAL_S     = 100e-9

# limits and band
BAND_MHZ       = (2400.0, 2483.5)
FLAT_SPAN_DB   = 3.0
GAIN_LIMIT_DB  = 12.0
WAKE_LIMIT_NS  = 500.0

# agreement with the figures the benches printed
AGREE_DB       = 0.05
AGREE_CURRENT  = 0.01
SHARE_TOTAL    = 100.0
SHARE_SLACK    = 1.0
MIN_LO_POINTS  = 3
GRID_SLACK     = 1e-3

TRACKED = ("cells", "benches", "tools", "signoff", "layout", "model")

NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CurveError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folders written by signoff sim
# ----------------------------------------------------------------------------

def read_text(path):
    try:
        return Path(path).read_text(encoding="ascii")
    except OSError as error:
        raise CurveError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise CurveError(f"{path} is not a text file") from None


def spice_number(text):
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise CurveError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def printed_figures(text):
    """Lines 'name = number' as a dict, keeping the last of a repeated name."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*(\w+)\s*=\s*({NUMBER})\s*", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def core_kind(folder):
    text = read_text(folder / "cells.spice")
    if re.search(r"^\* clover_core, extracted by Magic\s*$", text, re.MULTILINE):
        return "extracted core"
    if re.search(r"^\* clover_core\s*$", text, re.MULTILINE):
        return "schematic core"
    raise CurveError(f"{folder / 'cells.spice'}: no clover_core netlist")


class Run:
    """One run folder, named CORNER or CORNER_PARAMETER_VALUE by signoff sim."""

    def __init__(self, folder, parameter=None):
        self.folder = Path(folder)
        self.deck = read_text(self.folder / "run.sp")

        # signoff repeats each --at value after the deck, so the last one holds
        self.params = {}
        for match in re.finditer(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", self.deck, re.MULTILINE):
            self.params[match.group(1).lower()] = match.group(2)

        self.corner = self.folder.name
        if parameter:
            match = re.fullmatch(rf"(.+)_{parameter}_([^_]+)", self.folder.name)
            if not match or spice_number(match.group(2)) != self.param(parameter):
                raise CurveError(f"{self.folder}: name does not match .param {parameter}")
            self.corner = match.group(1)

        self.figures = printed_figures(read_text(self.folder / "run.log"))
        if (self.folder / "post.log.cmd").exists():
            self.figures.update(printed_figures(read_text(self.folder / "post.log")))
        self.core = core_kind(self.folder)

    def figure(self, name):
        if name not in self.figures:
            raise CurveError(f"{self.folder}: the bench printed no '{name}'")
        value = self.figures[name]
        if not math.isfinite(value):
            raise CurveError(f"{self.folder}: '{name}' is not finite")
        return value

    def param(self, name):
        if name not in self.params:
            raise CurveError(f"{self.folder / 'run.sp'}: no .param {name}")
        return spice_number(self.params[name])


def bench_runs(run_dir, bench, parameter=None):
    folders = sorted(path.parent for path in (Path(run_dir) / "spec" / bench).glob("*/run.sp"))
    if not folders:
        raise CurveError(f"{run_dir}: no runs of bench '{bench}'")
    return [Run(folder, parameter) for folder in folders]


def one_core(runs, what):
    kinds = {run.core for run in runs}
    if len(kinds) != 1:
        raise CurveError(f"{what}: runs mix {' and '.join(sorted(kinds))}")
    return kinds.pop()


def one_corner(runs, what):
    corners = {run.corner for run in runs}
    if len(corners) != 1:
        raise CurveError(f"{what}: runs at several corners ({', '.join(sorted(corners))})")
    return corners.pop()


def agree_db(printed, computed, what):
    if abs(printed - computed) > AGREE_DB:
        raise CurveError(f"{what}: printed {printed:.4g} dB, recomputed {computed:.4g} dB")


def agree_ratio(printed, computed, tolerance, what):
    if not (printed > 0 and abs(computed / printed - 1) <= tolerance):
        raise CurveError(f"{what}: printed {printed:.6g}, recomputed {computed:.6g}")


# ----------------------------------------------------------------------------
# Conversion gain sweeps
# ----------------------------------------------------------------------------

def gain_from_wrdata(path, rf_hz):
    columns = read_wrdata(path)
    for name in ("vif", "vrf"):
        if name not in columns:
            raise CurveError(f"{path}: no column '{name}'")
    output = abs(tone(columns["time"], columns["vif"], IF_HZ, *GAIN_WINDOW))
    source = abs(tone(columns["time"], columns["vrf"], rf_hz, *GAIN_WINDOW))
    if output == 0 or source == 0:
        raise CurveError(f"{path}: a tone is zero")
    return 20 * math.log10(output / source)


def gain_sweep(run_dir, bench, parameter, rf_hz_of):
    """Sorted (value, cg_db) pairs, each checked against its own gain.txt."""
    runs = bench_runs(run_dir, bench, parameter)
    core = one_core(runs, f"{run_dir} {bench}")
    corner = one_corner(runs, f"{run_dir} {bench}")
    points = {}
    for run in runs:
        value = run.param(parameter)
        if value in points:
            raise CurveError(f"{run_dir}: two runs at {parameter} = {value:g}")
        printed = run.figure("cg_db")
        agree_db(printed, gain_from_wrdata(run.folder / "gain.txt", rf_hz_of(value)),
                 f"{run.folder} cg_db")
        points[value] = printed
    values = sorted(points)
    return {"values": np.array(values), "cg_db": np.array([points[v] for v in values]),
            "core": core, "corner": corner}


def rf_sweep(run_dir):
    sweep = gain_sweep(run_dir, "gain_rf", "rf_mhz", lambda mhz: mhz * 1e6)
    values = sweep["values"]
    if values[0] > BAND_MHZ[0] or values[-1] < BAND_MHZ[1]:
        raise CurveError(f"{run_dir}: RF points {values[0]:g} to {values[-1]:g} MHz do not "
                         f"span the band {BAND_MHZ[0]:g} to {BAND_MHZ[1]:g} MHz")
    if TYPICAL_RF_MHZ not in values:
        raise CurveError(f"{run_dir}: no point at {TYPICAL_RF_MHZ:g} MHz")
    return sweep


def lo_sweep(run_dir):
    sweep = gain_sweep(run_dir, "gain_lo", "lo_mv", lambda mv: TYPICAL_RF_MHZ * 1e6)
    if len(sweep["values"]) < MIN_LO_POINTS:
        raise CurveError(f"{run_dir}: {len(sweep['values'])} LO points, need {MIN_LO_POINTS}")
    return sweep


# ----------------------------------------------------------------------------
# Wake-up transient
# ----------------------------------------------------------------------------

def read_wake_file(path):
    """Time, supply current and IF common mode from wrdata pairs (t, x, t, y), no header."""
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise CurveError(f"{path}:{number}: {len(fields)} fields, expected 4")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise CurveError(f"{path}: {len(rows)} data rows")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise CurveError(f"{path}: non-finite value")
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise CurveError(f"{path}: the two time columns differ")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise CurveError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 3]


def period_average(time, values, frequency):
    """Mean over the one period ending at each sample, on a uniform grid."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    step = (time[-1] - time[0]) / (time.size - 1)
    if np.max(np.abs(np.diff(time) - step)) > GRID_SLACK * step:
        raise CurveError("time grid is not uniform")
    samples = 1 / (frequency * step)
    count = round(samples)
    if count < 2 or abs(samples - count) > GRID_SLACK or count >= time.size:
        raise CurveError(f"one period is {samples:.6g} samples, not a whole number within the data")

    running = np.concatenate(([0.0], np.cumsum((values[1:] + values[:-1]) / 2 * np.diff(time))))
    return time[count:], (running[count:] - running[:-count]) / (time[count:] - time[:-count])


def enable_rise(deck):
    match = re.search(r"^VEN\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)", deck,
                      re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CurveError("no 'VEN ... pulse(...)' line in run.sp")
    return spice_number(match.group(1))


def wake_curves(run_dir):
    runs = {run.corner: run for run in bench_runs(run_dir, "wake")}
    missing = [corner for corner in WAKE_CORNERS if corner not in runs]
    if missing:
        raise CurveError(f"{run_dir}: no wake run at {', '.join(missing)}")
    core = one_core([runs[corner] for corner in WAKE_CORNERS], f"{run_dir} wake")

    curves = []
    for corner in WAKE_CORNERS:
        run = runs[corner]
        path = run.folder / "wake.txt"
        time, supply, if_cm = read_wake_file(path)
        ends, supply_mean = period_average(time, supply, LO_HZ)
        _, cm_mean = period_average(time, if_cm, LO_HZ)

        final = np.mean(supply_mean[ends >= ends[-1] - WAKE_FINAL_S])
        agree_ratio(run.figure("idd_final_ma"), final * 1e3, AGREE_CURRENT, f"{path} final supply mA")

        curves.append({"corner": corner, "after_ns": (ends - enable_rise(run.deck)) * 1e9,
                       "supply_ma": supply_mean * 1e3, "if_cm_v": cm_mean,
                       "t_wake_ns": run.figure("t_wake_ns")})
    return {"curves": curves, "core": core}


# ----------------------------------------------------------------------------
# Two-tone spectrum
# ----------------------------------------------------------------------------

def window_mean(time, values, start, stop):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(knots)) / (stop - start))


def spectrum(time, values, start, stop, top):
    """Bin frequencies and peak amplitudes, whole-window bins from DC to top."""
    resolution = 1 / (stop - start)
    count = int(math.floor(top / resolution + 1e-9))
    frequencies = np.arange(count + 1) * resolution
    amplitudes = [abs(window_mean(time, values, start, stop))]
    amplitudes += [abs(tone(time, values, frequency, start, stop)) for frequency in frequencies[1:]]
    return frequencies, np.array(amplitudes)


def amplitude_at(frequencies, amplitudes, frequency):
    index = int(np.argmin(np.abs(frequencies - frequency)))
    if not math.isclose(frequencies[index], frequency, rel_tol=1e-9):
        raise CurveError(f"no spectrum bin at {frequency:g} Hz")
    return float(amplitudes[index])


def two_tone_spectrum(run_dir):
    runs = [run for run in bench_runs(run_dir, "two_tone", "tone_mv")
            if run.corner == "tt" and run.param("tone_mv") == TWO_TONE_MV]
    if len(runs) != 1:
        raise CurveError(f"{run_dir}: {len(runs)} two_tone runs at tt with tone_mv = "
                         f"{TWO_TONE_MV:g}, expected one")
    run = runs[0]
    path = run.folder / "two_tone.txt"
    columns = read_wrdata(path)
    if "vif" not in columns:
        raise CurveError(f"{path}: no column 'vif'")
    frequencies, amplitudes = spectrum(columns["time"], columns["vif"], *TWO_TONE_WINDOW,
                                       SPECTRUM_TOP_HZ)

    # tones and larger product against what two_tone.py printed
    low, high = TWO_TONE_IF_HZ
    tones = (amplitude_at(frequencies, amplitudes, low) + amplitude_at(frequencies, amplitudes, high)) / 2
    third = max(amplitude_at(frequencies, amplitudes, 2 * low - high),
                amplitude_at(frequencies, amplitudes, 2 * high - low))
    agree_db(20 * math.log10(run.figure("tone_out_mv") * 1e-3), 20 * math.log10(tones),
             f"{path} tone_out_mv")
    agree_db(20 * math.log10(run.figure("im3_out_mv") * 1e-3), 20 * math.log10(third),
             f"{path} im3_out_mv")

    return {"frequencies": frequencies, "amplitudes": amplitudes, "core": run.core,
            "corner": run.corner, "iip3_dbm": run.figure("iip3_dbm")}


# ----------------------------------------------------------------------------
# Model noise contributors
# ----------------------------------------------------------------------------

def finite_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_model(path):
    try:
        model = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise CurveError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(model, dict):
        raise CurveError(f"{path}: top level is not an object")

    if not isinstance(model.get("corner"), str) or not model["corner"]:
        raise CurveError(f"{path}: no corner name")
    for key in ("cg_db", "iip3_dbm", "nf_dsb_db", "nf_temp_c"):
        if not finite_number(model.get(key)):
            raise CurveError(f"{path}: '{key}' is missing or not a finite number")

    groups = model.get("noise_contributors")
    if not isinstance(groups, list) or not groups:
        raise CurveError(f"{path}: 'noise_contributors' is missing or empty")
    names, shares = [], []
    for index, group in enumerate(groups):
        if not (isinstance(group, dict) and isinstance(group.get("name"), str)
                and group["name"].strip() and finite_number(group.get("share_pct"))):
            raise CurveError(f"{path}: contributor {index} needs a name and a numeric share_pct")
        if not 0 <= group["share_pct"] <= SHARE_TOTAL:
            raise CurveError(f"{path}: share of '{group['name']}' is outside 0 to 100%")
        names.append(group["name"].strip())
        shares.append(float(group["share_pct"]))

    if len(set(names)) != len(names):
        raise CurveError(f"{path}: repeated contributor name")

    # The shares are of the added noise, which leaves the source out.
    if any(name.lower() == "source" for name in names):
        raise CurveError(f"{path}: 'source' listed as a share of the added noise")
    if any(later > earlier for earlier, later in zip(shares, shares[1:])):
        raise CurveError(f"{path}: shares are not in descending order")
    if abs(sum(shares) - SHARE_TOTAL) > SHARE_SLACK:
        raise CurveError(f"{path}: shares add up to {sum(shares):.4g}%, not 100%")

    return {"corner": model["corner"], "nf_dsb_db": float(model["nf_dsb_db"]),
            "nf_temp_c": float(model["nf_temp_c"]), "names": names, "shares": np.array(shares)}


# ----------------------------------------------------------------------------
# Footer
# ----------------------------------------------------------------------------

def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                                text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CurveError(f"git {' '.join(arguments)}: {error}") from None
    if result.returncode != 0:
        raise CurveError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def commit_label():
    label = git("rev-parse", "--short", "HEAD").strip()
    if git("status", "--porcelain", "--", *TRACKED).strip():
        label += " with uncommitted changes"
    return label


def footer_lines(command, source, commit):
    lines = textwrap.wrap(command, FOOTER_CHARS, break_long_words=False, break_on_hyphens=False)
    return lines + [f"{source}, commit {commit}"]


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def new_figure(rows=1):
    plt.rcParams.update({"font.size": FONT_PT, "axes.titlesize": FONT_PT + 1, "axes.axisbelow": True})
    figure, axes = plt.subplots(rows, 1, figsize=(WIDTH_IN, HEIGHT_IN), sharex=True, squeeze=False)
    return figure, axes[:, 0]


def finish(figure, footer, path):
    figure.text(0.01, 0.01, "\n".join(footer), fontsize=FOOTER_PT, color="0.35",
                ha="left", va="bottom", family="monospace")
    bottom = (len(footer) * FOOTER_LINE_IN + 0.05) / HEIGHT_IN
    figure.tight_layout(rect=(0, bottom, 1, 1), pad=0.4)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"curves.py: wrote {path} ({Path(path).stat().st_size // 1024} kB)")


def gain_axes(axis, values, gains, label):
    axis.plot(values, gains, "o-", color="C0", markersize=4, label="conversion gain")
    axis.set_xlabel(label)
    axis.set_ylabel("Conversion gain (dB)")
    axis.grid(True, color="0.9")


def draw_rf(sweep, footer, path):
    figure, (axis,) = new_figure()
    gain_axes(axis, sweep["values"] / 1e3, sweep["cg_db"], "RF frequency (GHz), IF 10 MHz")
    for edge in BAND_MHZ:
        axis.axvline(edge / 1e3, color="0.5", linestyle=":", linewidth=1)
    axis.axvspan(BAND_MHZ[0] / 1e3, BAND_MHZ[1] / 1e3, color="0.95", zorder=0, label="2.4 GHz band")

    # The gain is nearly flat across the band, so the scale follows the data, not the limit.
    middle = (sweep["cg_db"].max() + sweep["cg_db"].min()) / 2
    axis.set_ylim(middle - FLAT_SPAN_DB / 2, middle + FLAT_SPAN_DB / 2)
    axis.set_title(f"Conversion gain against RF frequency, {sweep['corner']}")
    axis.legend(loc="lower right")
    finish(figure, footer, path)


def draw_lo(sweep, footer, path):
    figure, (axis,) = new_figure()
    gain_axes(axis, sweep["values"] / 1e3, sweep["cg_db"],
              "LO amplitude at the source (V differential peak)")
    axis.axvline(NOMINAL_LO_MV / 1e3, color="0.5", linestyle=":", linewidth=1, label="nominal LO")
    axis.axhline(GAIN_LIMIT_DB, color="C3", linestyle="--", linewidth=1, label="limit 12 dB")
    axis.set_ylim(min(GAIN_LIMIT_DB, sweep["cg_db"].min()) - 2, sweep["cg_db"].max() + 3)
    axis.set_title(f"Conversion gain against LO amplitude, RF 2.46 GHz, {sweep['corner']}")
    axis.legend(loc="lower right")
    finish(figure, footer, path)


def draw_wake(wake, footer, path):
    figure, (supply_axis, cm_axis) = new_figure(rows=2)
    for index, curve in enumerate(wake["curves"]):
        label = f"{curve['corner']}, wake-up {curve['t_wake_ns']:.0f} ns"
        supply_axis.plot(curve["after_ns"], curve["supply_ma"], color=f"C{index}", linewidth=1,
                         label=label)
        cm_axis.plot(curve["after_ns"], curve["if_cm_v"], color=f"C{index}", linewidth=1)
    for axis in (supply_axis, cm_axis):
        axis.axvline(WAKE_LIMIT_NS, color="C3", linestyle="--", linewidth=1)
        axis.grid(True, color="0.9")
    supply_axis.text(WAKE_LIMIT_NS, 0.05, "limit 500 ns ", color="C3", fontsize=FONT_PT - 1,
                     ha="right", transform=supply_axis.get_xaxis_transform())
    supply_axis.set_ylabel("Supply (mA)")
    cm_axis.set_ylabel("IF common\nmode (V)")
    cm_axis.set_xlabel("Time after EN rises (ns), averaged over one LO period")
    supply_axis.set_title("Wake-up from enable, LO running")
    supply_axis.legend(loc="lower right")
    finish(figure, footer, path)


def draw_two_tone(result, footer, path):
    figure, (axis,) = new_figure()
    levels = 20 * np.log10(np.maximum(result["amplitudes"], 1e-12))
    floor = math.floor((levels.min() - 10) / 10) * 10
    frequencies = result["frequencies"] / 1e6
    axis.vlines(frequencies, floor, levels, color="C0", linewidth=1.5)
    axis.plot(frequencies, levels, "o", color="C0", markersize=3)
    low, high = (frequency / 1e6 for frequency in TWO_TONE_IF_HZ)
    for frequency, name in ((low, "tones"), (2 * low - high, "IM3"), (2 * high - low, "IM3")):
        index = int(np.argmin(np.abs(frequencies - frequency)))
        axis.annotate(name, (frequency, levels[index]), textcoords="offset points", xytext=(0, 4),
                      ha="center", fontsize=FONT_PT - 1)
    axis.set_xlim(-0.5, SPECTRUM_TOP_HZ / 1e6 + 0.5)
    axis.set_ylim(floor, levels.max() + 10)
    axis.set_xlabel("IF frequency (MHz), 1 MHz bins, RF tones at 2.460 and 2.461 GHz")
    axis.set_ylabel("IF output (dBV peak)")
    axis.set_title(f"Two-tone IF spectrum, {TWO_TONE_MV:g} mV per tone, {result['corner']}, "
                   f"IIP3 {result['iip3_dbm']:.1f} dBm")
    axis.grid(True, color="0.9")
    finish(figure, footer, path)


def draw_noise(model, footer, path):
    figure, (axis,) = new_figure()
    positions = np.arange(len(model["names"]))
    axis.barh(positions, model["shares"], color="C0", height=0.6)
    for position, share in zip(positions, model["shares"]):
        axis.text(share + 0.8, position, f"{share:.1f}%", va="center", fontsize=FONT_PT - 1)
    axis.set_yticks(positions, model["names"])
    axis.invert_yaxis()
    axis.set_xlim(0, max(model["shares"]) * 1.2)
    axis.set_xlabel("Share of the added output noise (%)")
    axis.set_title(f"DSB noise contributors, {model['corner']}\nNF {model['nf_dsb_db']:.1f} dB "
                   f"(estimate) at {model['nf_temp_c']:g} C, source at 290 K")
    axis.grid(True, axis="x", color="0.9")
    finish(figure, footer, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = [("gain_rf",  "cg_vs_rf.png",  rf_sweep,          draw_rf),
         ("gain_lo",  "cg_vs_lo.png",  lo_sweep,          draw_lo),
         ("wake",     "wake.png",      wake_curves,       draw_wake),
         ("two_tone", "two_tone.png",  two_tone_spectrum, draw_two_tone),
         ("noise",    "noise.png",     read_model,        draw_noise)]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff sim runs and the model.")
    parser.add_argument("--img", required=True, help="folder for the PNG files")
    for option, _, _, _ in PLOTS:
        source = "JSON" if option == "noise" else "DIR"
        parser.add_argument(f"--{option.replace('_', '-')}", dest=option, nargs=2,
                            metavar=(source, "COMMAND"), help="input and the command that made it")
    args = parser.parse_args(argv)

    chosen = [plot for plot in PLOTS if getattr(args, plot[0])]
    if not chosen:
        parser.error("name at least one input")

    # every input is read and checked before any file is drawn
    try:
        commit = commit_label()
        loaded = []
        for option, name, load, draw in chosen:
            source, command = getattr(args, option)
            result = load(source)
            kind = "model" if option == "noise" else f"transistors, {result['core']}"
            loaded.append((draw, result, footer_lines(command, kind, commit), Path(args.img) / name))
    except (CurveError, ToneError) as error:
        print(f"curves.py: error: {error}", file=sys.stderr)
        return 1

    Path(args.img).mkdir(parents=True, exist_ok=True)
    for draw, result, footer, path in loaded:
        draw(result, footer, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
