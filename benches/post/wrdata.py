"""Reader for data files written by ngspice's wrdata command, and the figure report of the post scripts.

After linearize, ``wrdata FILE v1 v2 ...`` writes one row per time point and
no header. Every vector contributes two columns, its scale and its value, so a
file with N vectors has 2N columns. With ``set wr_singlescale`` ngspice writes
the scale once (N+1 columns), and such files are rejected here because the
column count no longer identifies the vectors.
"""

import math
import sys

import numpy as np


class WrdataError(ValueError):
    pass


def read(path, vectors):
    """Return (time, values) with values shaped (vectors, samples)."""
    columns = 2 * vectors
    rows = []
    blank_seen = False

    try:
        handle = open(path, encoding="ascii")
    except OSError as error:
        raise WrdataError(f"{path}: cannot open ({error.strerror})") from None

    with handle:
        try:
            for number, line in enumerate(handle, start=1):
                fields = line.split()
                if not fields:
                    blank_seen = True
                    continue

                # a blank line followed by more data means a second plot or sweep
                if blank_seen:
                    raise WrdataError(f"{path}:{number}: data after a blank line")
                if len(fields) != columns:
                    raise WrdataError(
                        f"{path}:{number}: found {len(fields)} columns where"
                        f" {vectors} vector(s) need {columns}")
                try:
                    row = [float(field) for field in fields]
                except ValueError:
                    raise WrdataError(f"{path}:{number}: not a number: {line.strip()!r}") from None
                if not all(math.isfinite(value) for value in row):
                    raise WrdataError(f"{path}:{number}: non-finite value: {line.strip()!r}")
                rows.append(row)
        except UnicodeDecodeError:
            raise WrdataError(f"{path}: not an ASCII text file") from None

    if len(rows) < 2:
        raise WrdataError(f"{path}: {len(rows)} data row(s), need at least 2")

    data = np.array(rows)
    time = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, 2 * index], time):
            raise WrdataError(f"{path}: scale of vector {index + 1} differs from the first")

    return time, data[:, 1::2].T


def uniform_step(time):
    """Return the time step, or raise if the samples are not evenly spaced."""
    if len(time) < 2:
        raise WrdataError("need at least 2 samples to find the time step")

    step = (time[-1] - time[0]) / (len(time) - 1)
    if not step > 0:
        raise WrdataError("time does not increase")

    # wrdata prints 9 significant digits, so allow for the rounding of large times
    tolerance = 1e-6 * step + 2e-8 * np.max(np.abs(time))
    deviation = np.max(np.abs(np.diff(time) - step))
    if deviation > tolerance:
        raise WrdataError(
            f"time step is not uniform (step {step:.6g} s, deviation {deviation:.3g} s);"
            " run linearize before wrdata")
    return step



class MeasureError(Exception):
    pass


def report(tool, measure, *args):
    """Run a measurement, print its figures as 'name = value' and return the exit status."""
    try:
        figures = measure(*args)
    except (WrdataError, MeasureError) as error:
        print(f"{tool}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if not np.isfinite(value):
            print(f"{tool}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0
