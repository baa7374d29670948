#!/usr/bin/env python3
"""Input-referred noise of one noise-bench run, device group by device group.

The sample's deck from a `signoff sim --schematic` run of the noise bench is run again with its
noise spectra written to a raw file. Each device's output density is referred to the input
through the run's own gain and integrated over the band. The kit's res_xhigh_po bodies make no
noise in ngspice, so the bench's own figure for them (vn_resistor_bodies_uv) is listed apart.
"""
import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.bench import BenchError, is_component, parse_raw  # noqa: E402

BUFFER = r"\.xcore\.x(a1|a2)\."
GROUPS = [
    ("input pairs, lower", BUFFER + r"xmn(5|6)[ab]?\b"),
    ("input pairs, upper", BUFFER + r"xmn(1|2)[ab]?\b"),
    ("loads, lower", BUFFER + r"xmp(7|8)[ab]?\b"),
    ("loads, upper", BUFFER + r"xmp(1|2)[ab]?\b"),
    ("tails", BUFFER + r"xmn3[ab]?\b"),
    ("drivers and copies", BUFFER + r"xmp(3|4|5|6)[ab]?\b"),
    ("sinks", BUFFER + r"xmn(4|7|8)[ab]?\b"),
    ("miller and nulling", BUFFER + r"x(c1[a-l]|r1)\b"),
    ("turn-round mirror", r"\.xa3\.xota\.xmn(5|6|7|8|9|10)\b"),
    ("a3", r"\.xa3\.xota\."),
    ("r2 string ends and switches", r"\.xa3\.(xseg|xsw)"),
    ("decoder and pull-downs", r"\.xa3\.(xdec|xpd)"),
    ("bias", r"\.xbias\."),
    ("leads and bench", r"."),
]
BAND = (0.5, 150.0)


class NoiseGroupError(RuntimeError):
    pass


def group_powers(vectors, band=BAND):
    """each group's input-referred noise power over the band, in V^2"""
    try:
        frequency = vectors["frequency"]
        gain = vectors["onoise_spectrum"] / vectors["inoise_spectrum"]
    except KeyError as error:
        raise NoiseGroupError(f"raw file lacks {error}") from None
    inside = (frequency >= band[0] * 0.999) & (frequency <= band[1] * 1.001)
    if inside.sum() < 2:
        raise NoiseGroupError("fewer than two points inside the band")
    devices = [name for name in vectors if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"
               and not is_component(name, vectors)]
    if not devices:
        raise NoiseGroupError("raw file holds no device contributions")
    powers = {label: 0.0 for label, _ in GROUPS}
    for name in devices:
        label = next(label for label, pattern in GROUPS if re.search(pattern, name))
        density = vectors[name][inside] ** 2 / gain[inside] ** 2
        powers[label] += float(np.trapezoid(density, frequency[inside]))
    total = float(np.trapezoid(vectors["inoise_spectrum"][inside] ** 2, frequency[inside]))
    if abs(sum(powers.values()) / total - 1) > 1e-3:
        raise NoiseGroupError("device contributions do not add up to the input noise")
    return powers, total


def bodies_uv(log):
    match = re.search(r"^vn_resistor_bodies_uv = (\S+)$", log, re.M)
    if not match:
        raise NoiseGroupError("the log lacks vn_resistor_bodies_uv")
    return float(match.group(1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="one run folder of a noise bench run")
    parser.add_argument("--spiceinit", type=Path, required=True, help="the run's folder holding .spiceinit")
    arguments = parser.parse_args(argv)
    deck = (arguments.run / "run.sp").read_text()
    # an extracted block is flat with renumbered devices, so its noise would all land in the bench's group
    if re.search(r"^\* \w+, extracted by ", (arguments.run / "cells.spice").read_text(), re.M):
        raise NoiseGroupError("the run simulated an extraction; group by device needs a --schematic run")
    analysis = re.search(r"^noise v\(out,vref\) .*$", deck, re.M)
    if not analysis:
        raise NoiseGroupError("the deck has no noise run")
    # the spectra lie in the plot before the integrated noise, which the deck goes on reading
    deck = (deck[:analysis.end()] + "\nsetplot previous\nset filetype=ascii\nwrite groups.raw\nsetplot next"
            + deck[analysis.end():])
    with tempfile.TemporaryDirectory() as folder:
        scratch = Path(folder)
        (scratch / "run.sp").write_text(deck)
        (scratch / "cells.spice").write_text((arguments.run / "cells.spice").read_text())
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(arguments.spiceinit.resolve()), PDK="sky130A")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, capture_output=True, text=True,
                              env=environment)
        if done.returncode != 0 or not (scratch / "groups.raw").exists():
            raise NoiseGroupError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        powers, total = group_powers(parse_raw((scratch / "groups.raw").read_text()))
        bodies = bodies_uv(done.stdout)
    whole = total + (bodies * 1e-6) ** 2
    print(f"{'group':30s} {'uVrms':>7s} {'share of power':>15s}")
    for label, power in sorted(powers.items(), key=lambda item: -item[1]):
        print(f"{label:30s} {1e6 * power ** 0.5:7.3f} {power / whole:15.3f}")
    print(f"{'resistor bodies (added)':30s} {bodies:7.3f} {(bodies * 1e-6) ** 2 / whole:15.3f}")
    print(f"{'total':30s} {1e6 * whole ** 0.5:7.3f} {1.0:15.3f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseGroupError, BenchError, OSError) as error:
        sys.exit(f"noise_groups: {error}")
