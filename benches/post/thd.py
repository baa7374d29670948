#!/usr/bin/env python3
import argparse
import sys

import numpy as np

import wrdata


def harmonic_amplitudes(signal, cycles, harmonics):
    count = len(signal)
    signal = signal - np.mean(signal)
    index = np.arange(count)
    amplitudes = []
    for order in range(1, harmonics + 1):
        phase = 2 * np.pi * order * cycles * index / count
        amplitudes.append(2 * abs(np.sum(signal * np.exp(-1j * phase))) / count)
    return np.array(amplitudes)


def measure(path, f0, cycles, harmonics):
    time, values = wrdata.read(path, 1)
    step = wrdata.uniform_step(time)

    # window length
    ratio = 1 / (f0 * step)
    per_period = round(ratio)
    if per_period < 1 or abs(ratio - per_period) > 1e-6 * ratio:
        raise wrdata.MeasureError(
            f"step {step:.9g} s does not divide the period of {f0:g} Hz"
            f" ({ratio:.6f} samples per period)")
    if per_period <= 2 * harmonics:
        raise wrdata.MeasureError(
            f"{per_period} samples per period cannot resolve harmonic {harmonics}")
    window = cycles * per_period
    if window > len(time):
        raise wrdata.MeasureError(
            f"{cycles} cycles need {window} samples, the file holds {len(time)}")

    trace = values[0][-window:]
    amplitudes = harmonic_amplitudes(trace, cycles, harmonics)
    fundamental = amplitudes[0]

    # a flat trace leaves only rounding residue, so compare with the trace level
    # rather than with zero to avoid reporting distortion of nothing
    if not fundamental > 1e-7 * np.max(np.abs(trace)):
        raise wrdata.MeasureError(f"no fundamental at {f0:g} Hz (amplitude {fundamental:.3g} V)")

    thd = 100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental
    return {"thd_pct": thd, "fundamental_v": fundamental}


def main():
    parser = argparse.ArgumentParser(description="Total harmonic distortion of a wrdata trace.")
    parser.add_argument("--file", required=True, help="wrdata file holding one vector")
    parser.add_argument("--f0", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--cycles", type=int, required=True, help="whole periods at the end of the trace")
    parser.add_argument("--harmonics", type=int, required=True, help="highest harmonic order included")
    args = parser.parse_args()

    if not (np.isfinite(args.f0) and args.f0 > 0):
        parser.error("--f0 must be a positive frequency")
    if args.cycles < 1:
        parser.error("--cycles must be at least 1")
    if args.harmonics < 2:
        parser.error("--harmonics must be at least 2")

    return wrdata.report("thd", measure, args.file, args.f0, args.cycles, args.harmonics)


if __name__ == "__main__":
    sys.exit(main())
