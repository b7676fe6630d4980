#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# two_tone.py    third-order intercept from a two-tone transient
# ----------------------------------------------------------------------------

import argparse
import math
import sys

from fft import ZERO_FLOOR, ToneError, read_wrdata, tone

SOURCE_OHMS = 100.0


# ----------------------------------------------------------------------------
# Tones and intercept
# ----------------------------------------------------------------------------

def products(low, high):
    """Third-order products 2 f1 - f2 and 2 f2 - f1."""
    return 2 * low - high, 2 * high - low


def fundamentals(columns, vector, low, high, start, stop):
    """Mean amplitude of the two tones of one column."""
    if vector not in columns:
        raise ToneError(f"no column '{vector}' in header ({' '.join(columns)})")
    time, values = columns["time"], columns[vector]
    found = [abs(tone(time, values, freq, start, stop)) for freq in (low, high)]
    if min(found) <= ZERO_FLOOR * float(max(abs(values))):
        raise ToneError(f"'{vector}' lacks one of its two tones")
    return sum(found) / 2


def amplitudes(columns, vector, low, high, start, stop):
    """Mean tone amplitude and the larger third-order product of one column."""
    fundamental = fundamentals(columns, vector, low, high, start, stop)
    time, values = columns["time"], columns[vector]
    third = [abs(tone(time, values, freq, start, stop)) for freq in products(low, high)]
    # A product in rounding noise would give a huge but finite intercept.
    if max(third) <= ZERO_FLOOR * float(max(abs(values))):
        raise ToneError(f"'{vector}' has no third-order product above rounding noise")
    return fundamental, max(third)


def intercept_dbm(tone_volts, fundamental, third):
    """Input intercept as power into the source resistance, from one level."""
    volts_squared = tone_volts**2 * fundamental / third
    return 10 * math.log10(volts_squared / (2 * SOURCE_OHMS) / 1e-3)


def parse_pair(text):
    try:
        low, high = (float(word) for word in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not two frequencies F1,F2") from None
    if not (0 < low < high and math.isfinite(high)):
        raise argparse.ArgumentTypeError(f"'{text}' needs 0 < F1 < F2")
    return low, high


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="IIP3 (dBm into 100 Ohm) from two-tone wrdata.")
    parser.add_argument("file", help="wrdata file with a 'time' column first")
    parser.add_argument("--start", type=float, required=True, help="window start (s)")
    parser.add_argument("--stop", type=float, required=True, help="window stop (s)")
    parser.add_argument("--in", dest="input", required=True, metavar="VECTOR", help="input column")
    parser.add_argument("--out", required=True, metavar="VECTOR", help="output column")
    parser.add_argument("--rf", type=parse_pair, required=True, metavar="F1,F2", help="input tones (Hz)")
    parser.add_argument("--if", dest="intermediate", type=parse_pair, required=True, metavar="F1,F2",
                        help="output tones (Hz)")
    parser.add_argument("--stage", action="append", default=[], metavar="VECTOR",
                        help="also print tone over product (dBc) of an IF column")
    parser.add_argument("--rf-stage", action="append", default=[], metavar="VECTOR",
                        help="also print the tone and tone over product (dBc) of an RF column, at the RF tones")
    args = parser.parse_args(argv)

    try:
        columns = read_wrdata(args.file)
        tone_in = fundamentals(columns, args.input, *args.rf, args.start, args.stop)
        fundamental, third = amplitudes(columns, args.out, *args.intermediate, args.start, args.stop)
        lines = [("tone_in_mv", tone_in * 1e3), ("tone_out_mv", fundamental * 1e3),
                 ("im3_out_mv", third * 1e3), ("im3_dbc", 20 * math.log10(fundamental / third)),
                 ("iip3_dbm", intercept_dbm(tone_in, fundamental, third))]
        for vector in args.stage:
            stage_tone, stage_third = amplitudes(columns, vector, *args.intermediate, args.start, args.stop)
            lines.append((f"{vector}_dbc", 20 * math.log10(stage_tone / stage_third)))
        for vector in args.rf_stage:
            stage_tone, stage_third = amplitudes(columns, vector, *args.rf, args.start, args.stop)
            lines.append((f"{vector}_tone", stage_tone))
            lines.append((f"{vector}_dbc", 20 * math.log10(stage_tone / stage_third)))
    except ToneError as error:
        print(f"two_tone.py: error: {error}", file=sys.stderr)
        return 1

    print("\n".join(f"{name} = {value:.6g}" for name, value in lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
