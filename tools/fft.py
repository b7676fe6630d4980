#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fft.py    coherent tone amplitude over whole periods
# ----------------------------------------------------------------------------

import argparse
import math
import sys

import numpy as np

PERIOD_TOLERANCE = 1e-6
SERIES_LIMIT     = 0.5
SERIES_TERMS     = 14
MIN_ROWS         = 2
ZERO_FLOOR       = 1e-9


class ToneError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle]
    except OSError as error:
        raise ToneError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ToneError(f"{path} is not a text file") from None

    lines = [fields for fields in lines if fields]
    if not lines:
        raise ToneError(f"{path} is empty")

    names = lines[0]
    if names[0] != "time":
        raise ToneError(f"{path}: first column is '{names[0]}', expected 'time'")
    if len(set(names)) != len(names):
        raise ToneError(f"{path}: repeated column name in header (set wr_singlescale)")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise ToneError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ToneError(f"{path}:{number}: not a number in '{' '.join(fields)}'") from None
    if len(rows) < MIN_ROWS:
        raise ToneError(f"{path}: {len(rows)} data rows, need at least {MIN_ROWS}")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ToneError(f"{path}: non-finite value in data")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ToneError(f"{path}: time decreases")
    return {name: data[:, index] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Tone amplitude
# ----------------------------------------------------------------------------

def _segment_weights(theta):
    """Weights g1, g2 of the integral over s in [0, 1] of (1 - s, s) exp(-j theta s)."""
    u = -1j * theta
    g1 = np.empty(theta.shape, dtype=complex)
    g2 = np.empty(theta.shape, dtype=complex)

    # Closed form cancels badly for short segments, so a series is used there.
    small = np.abs(theta) < SERIES_LIMIT
    us = u[small]
    series1 = np.zeros(us.shape, dtype=complex)
    series2 = np.zeros(us.shape, dtype=complex)
    power = np.ones(us.shape, dtype=complex)
    for k in range(SERIES_TERMS):
        factorial = math.factorial(k)
        series1 += power / (factorial * (k + 1) * (k + 2))
        series2 += power / (factorial * (k + 2))
        power = power * us
    g1[small] = series1
    g2[small] = series2

    ul = u[~small]
    exp_u = np.exp(ul)
    e0 = (exp_u - 1) / ul
    e1 = (exp_u * (ul - 1) + 1) / ul**2
    g1[~small] = e0 - e1
    g2[~small] = e1
    return g1, g2


def whole_periods(freq, start, stop):
    """Number of periods of freq in [start, stop], or ToneError if not whole."""
    if not (freq > 0 and math.isfinite(freq)):
        raise ToneError(f"frequency {freq} is not positive")
    periods = (stop - start) * freq
    count = round(periods)
    if count < 1 or abs(periods - count) > PERIOD_TOLERANCE:
        raise ToneError(f"window {start:g} to {stop:g} s holds {periods:.9g} periods of "
                        f"{freq:g} Hz, not a whole number")
    return count


def tone(time, values, freq, start, stop):
    """Complex amplitude (2/T) * integral of x(t) exp(-j 2 pi f t) over [start, stop].

    The signal is taken as piecewise linear between samples and integrated exactly,
    so a non-uniform time grid needs no resampling.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or time.size < MIN_ROWS:
        raise ToneError("time and values must be equal-length vectors of two or more samples")
    if not (start < stop):
        raise ToneError(f"window start {start:g} s is not before stop {stop:g} s")
    if start < time[0] or stop > time[-1]:
        raise ToneError(f"window {start:g} to {stop:g} s lies outside the data "
                        f"({time[0]:g} to {time[-1]:g} s)")
    whole_periods(freq, start, stop)

    # Window edges
    inside = (time > start) & (time < stop)
    knots = np.concatenate(([start], time[inside], [stop]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))

    # Exact integral per segment
    omega = 2 * math.pi * freq
    width = np.diff(knots)
    g1, g2 = _segment_weights(omega * width)
    phase = np.exp(-1j * omega * knots[:-1])
    integral = np.sum(width * phase * (samples[:-1] * g1 + samples[1:] * g2))

    amplitude = 2 * integral / (stop - start)
    if not (math.isfinite(amplitude.real) and math.isfinite(amplitude.imag)):
        raise ToneError("amplitude is not finite")
    return complex(amplitude)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parse_probe(text):
    """VECTOR@FREQ into (vector, frequency in Hz)."""
    vector, separator, freq = text.rpartition("@")
    if not separator or not vector:
        raise argparse.ArgumentTypeError(f"'{text}' is not VECTOR@FREQ")
    try:
        value = float(freq)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{freq}' is not a frequency") from None
    if not (value > 0 and math.isfinite(value)):
        raise argparse.ArgumentTypeError(f"frequency '{freq}' is not positive")
    return vector, value


def measure(columns, probe, start, stop):
    vector, freq = probe
    if vector not in columns:
        raise ToneError(f"no column '{vector}' in header ({' '.join(columns)})")
    return tone(columns["time"], columns[vector], freq, start, stop)


def peak(columns, vector):
    return float(np.max(np.abs(columns[vector])))


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Tone amplitude (mV) or gain (dB) of wrdata columns over whole periods.")
    parser.add_argument("file", help="wrdata file with a 'time' column first")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="window stop (s)")
    parser.add_argument("--out", type=parse_probe, required=True, metavar="VECTOR@FREQ",
                        help="output tone, or the only tone without --in")
    parser.add_argument("--in", dest="input", type=parse_probe, metavar="VECTOR@FREQ",
                        help="input tone, which turns the figure into 20*log10(|out|/|in|)")
    parser.add_argument("--name", required=True, help="figure name printed before ' = '")
    parser.add_argument("--out-amp", metavar="NAME",
                        help="also print the output amplitude (mV) under this name")
    parser.add_argument("--in-amp", metavar="NAME",
                        help="also print the input amplitude (mV) under this name")
    args = parser.parse_args(argv)

    if args.in_amp and not args.input:
        parser.error("--in-amp needs --in")

    try:
        columns = read_wrdata(args.file)
        out_amp = abs(measure(columns, args.out, args.start, args.stop))
        extra = []
        if args.input:
            in_amp = abs(measure(columns, args.input, args.start, args.stop))
            # A tone buried in rounding noise would give a huge but finite gain.
            if in_amp <= ZERO_FLOOR * peak(columns, args.input[0]):
                raise ToneError(f"input amplitude of '{args.input[0]}' is zero")
            if out_amp == 0:
                raise ToneError("output amplitude is zero")
            figure = 20 * math.log10(out_amp / in_amp)
            if args.in_amp:
                extra.append((args.in_amp, in_amp * 1e3))
        else:
            figure = out_amp * 1e3
        if args.out_amp:
            extra.insert(0, (args.out_amp, out_amp * 1e3))
        if not math.isfinite(figure):
            raise ToneError("figure is not finite")
    except ToneError as error:
        print(f"fft.py: error: {error}", file=sys.stderr)
        return 1

    lines = [f"{args.name} = {figure:.6g}"]
    lines += [f"{name} = {value:.6g}" for name, value in extra]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
