#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

import wrdata

NAME = re.compile(r"^[a-z0-9]+$")
MINIMUM_POINTS = 10


def combine(voltage, current):
    """Middlebrook's double injection: the loop gain from the voltage and current return ratios."""
    denominator = voltage + current + 2
    if np.any(denominator == 0):
        raise wrdata.MeasureError("Tv + Ti + 2 is zero at some frequency")
    return (voltage * current - 1) / denominator


def read_loop(path):
    frequency, (tv_re, tv_im, ti_re, ti_im) = wrdata.read(path, 4)
    if len(frequency) < MINIMUM_POINTS:
        raise wrdata.MeasureError(f"{path}: {len(frequency)} points, need {MINIMUM_POINTS}")
    if not (frequency[0] > 0 and np.all(np.diff(frequency) > 0)):
        raise wrdata.MeasureError(f"{path}: frequency is not positive and increasing")
    loop = combine(tv_re + 1j * tv_im, ti_re + 1j * ti_im)
    if not np.all(np.isfinite(loop) & (loop != 0)):
        raise wrdata.MeasureError(f"{path}: loop gain is zero or not finite at some frequency")
    return frequency, loop


def unwrapped_phase(loop):
    # start in (-270, 90] deg: an inverted loop starts near -180 and so shows a negative margin
    phase = np.degrees(np.unwrap(np.angle(loop)))
    return phase - 360 * np.ceil((phase[0] - 90) / 360)


def crossing(log_frequency, values, index, level):
    """Log frequency at which values, taken as straight between index and index + 1, reach level."""
    share = (level - values[index]) / (values[index + 1] - values[index])
    return log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index])


def margins(frequency, loop):
    """Return (unity-gain frequency, phase margin, gain margin), None where a margin is undefined, and notes."""
    log_frequency = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = unwrapped_phase(loop)
    notes = []

    # phase margin at the one 0 dB crossing
    ugf = phase_margin = None
    above = gain_db > 0
    edges = np.flatnonzero(above[:-1] != above[1:])
    if not above[0]:
        notes.append(f"loop gain {gain_db[0]:.3g} dB at {frequency[0]:.4g} Hz, not above 0 dB")
    elif len(edges) != 1:
        notes.append(f"loop gain crosses 0 dB {len(edges)} times")
    else:
        index = edges[0]
        at = crossing(log_frequency, gain_db, index, 0.0)
        ugf = 10 ** at
        phase_margin = 180 + np.interp(at, log_frequency[index:index + 2], phase[index:index + 2])

    # gain margin at the worst crossing of an odd multiple of -180 deg
    turns = np.floor((phase + 180) / 360)
    gains = [gain_db[0]] if phase[0] <= -180 else []
    for index in np.flatnonzero(turns[:-1] != turns[1:]):
        level = 360 * max(turns[index], turns[index + 1]) - 180
        at = crossing(log_frequency, phase, index, level)
        gains.append(np.interp(at, log_frequency[index:index + 2], gain_db[index:index + 2]))
    gain_margin = -max(gains) if gains else None
    if not gains:
        notes.append(f"phase does not reach -180 deg up to {frequency[-1]:.4g} Hz")

    return ugf, phase_margin, gain_margin, notes


def parse_group(words):
    if len(words) < 2 or not all(NAME.match(word) for word in words):
        raise argparse.ArgumentTypeError(f"{' '.join(words)!r} is not GROUP LOOP [LOOP ...] in lower case")
    return words


def main():
    parser = argparse.ArgumentParser(
        description="Phase and gain margins of loops measured by double injection.")
    parser.add_argument("--dir", required=True, type=Path,
                        help="folder holding loop_GROUP_LOOP.dat, each with Tv and Ti as real and imaginary parts")
    parser.add_argument("--group", nargs="+", action="append", required=True, metavar="NAME",
                        help="a group and its loops; the group's figures are its worst loop's")
    args = parser.parse_args()

    groups = []
    for words in args.group:
        try:
            groups.append(parse_group(words))
        except argparse.ArgumentTypeError as error:
            parser.error(str(error))

    failed = False
    for group, *loops in groups:
        phase_margins, gain_margins = [], []
        for loop in loops:
            path = args.dir / f"loop_{group}_{loop}.dat"
            try:
                frequency, values = read_loop(path)
            except (wrdata.WrdataError, wrdata.MeasureError) as error:
                print(f"loop: {group} {loop}: {error}", file=sys.stderr)
                failed = True
                phase_margins.append(None)
                gain_margins.append(None)
                continue

            ugf, phase_margin, gain_margin, notes = margins(frequency, values)
            for note in notes:
                print(f"loop: {group} {loop}: {note}", file=sys.stderr)
            if ugf is not None:
                print(f"ugf_{group}_{loop}_hz = {ugf:.9g}")
                print(f"pm_{group}_{loop}_deg = {phase_margin:.9g}")
            if gain_margin is not None:
                print(f"gm_{group}_{loop}_db = {gain_margin:.9g}")
            phase_margins.append(phase_margin)
            gain_margins.append(gain_margin)

        # a group figure only when every loop of the group gave its own
        if None not in phase_margins:
            print(f"pm_{group}_deg = {min(phase_margins):.9g}")
        if None not in gain_margins:
            print(f"gm_{group}_db = {min(gain_margins):.9g}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
