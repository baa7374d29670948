#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import wrdata

NOMINAL_DB = {"00": 28.0, "01": 34.0, "10": 40.0, "11": 40.0}
MINIMUM_SAMPLES = 100


def parse_window(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise argparse.ArgumentTypeError(f"{text!r} is not CODE:T0:T1")
    code, start, stop = parts
    if code not in NOMINAL_DB:
        raise argparse.ArgumentTypeError(
            f"code {code!r} is not one of {' '.join(NOMINAL_DB)}")
    try:
        start, stop = float(start), float(stop)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} has a time that is not a number") from None
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise argparse.ArgumentTypeError(f"{text!r} needs finite times with T0 < T1")
    return code, start, stop


def window_gain(time, signal, response, start, stop, step):
    # wrdata rounds the time column, so widen the bounds slightly to keep a sample sitting on one
    slack = 1e-6 * step
    if start < time[0] - slack or stop > time[-1] + slack:
        raise wrdata.MeasureError(
            f"window {start:g}..{stop:g} s lies outside the data"
            f" ({time[0]:g}..{time[-1]:g} s)")

    inside = (time >= start - slack) & (time <= stop + slack)
    count = int(np.count_nonzero(inside))
    if count < MINIMUM_SAMPLES:
        raise wrdata.MeasureError(
            f"window {start:g}..{stop:g} s holds {count} samples, need {MINIMUM_SAMPLES}")

    signal = signal[inside] - np.mean(signal[inside])
    response = response[inside] - np.mean(response[inside])
    power = np.sum(signal * signal)
    if not power > 0:
        raise wrdata.MeasureError(f"window {start:g}..{stop:g} s has no input signal")
    return np.sum(response * signal) / power


def measure(path, windows):
    time, (signal, response) = wrdata.read(path, 2)
    step = wrdata.uniform_step(time)

    figures = {}
    errors = []
    for code, start, stop in windows:
        try:
            gain = window_gain(time, signal, response, start, stop, step)
        except wrdata.MeasureError as error:
            raise wrdata.MeasureError(f"code {code}: {error}") from None
        if not (np.isfinite(gain) and gain > 0):
            raise wrdata.MeasureError(
                f"code {code}: gain {gain:.6g} is not positive, output inverted or dead")
        gain_db = 20 * np.log10(gain)
        figures[f"gain_{code}_db"] = gain_db
        errors.append(abs(gain_db - NOMINAL_DB[code]))

    figures["gain_error_db"] = max(errors)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Closed-loop gain per gain code from a wrdata trace.")
    parser.add_argument("--file", required=True,
                        help="wrdata file holding v(inp)-v(inn) then v(out)-v(vref)")
    parser.add_argument("--window", type=parse_window, action="append", default=[],
                        metavar="CODE:T0:T1", help="gain code and time window in seconds")
    args = parser.parse_args()

    if not args.window:
        parser.error("at least one --window is required")
    codes = [code for code, _, _ in args.window]
    repeated = sorted({code for code in codes if codes.count(code) > 1})
    if repeated:
        parser.error(f"code given more than once: {' '.join(repeated)}")

    return wrdata.report("function_gain", measure, args.file, args.window)


if __name__ == "__main__":
    sys.exit(main())
