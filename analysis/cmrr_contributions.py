#!/usr/bin/env python3
"""CMRR of one mismatch sample with the mismatch of one device group at a time.

The kit draws every device's mismatch as AGAUSS(0,1,1)/sqrt(l*w*mult), and mult scales
nothing else in the device subcircuits, so mult = 1e12 on an instance keeps its random
draw in the sequence (every other device keeps its value) and shrinks its own mismatch a
million times. The deck and the netlists are those of one sample of a `signoff sim` run
of the cmrr bench; each variant reruns that deck with edited copies of the netlists.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

SILENCED = "mult=1e12"

GROUPS = {
    "input pairs, lower": ("ingmir_buffer", ["XMN5A", "XMN5B", "XMN6A", "XMN6B"]),
    "input pairs, upper": ("ingmir_buffer", ["XMN1A", "XMN1B", "XMN2A", "XMN2B"]),
    "loads, lower": ("ingmir_buffer", ["XMP7", "XMP8"]),
    "loads, upper": ("ingmir_buffer", ["XMP1", "XMP2"]),
    "tails": ("ingmir_buffer", ["XMN3"]),
    "drivers and copies": ("ingmir_buffer", ["XMP3A", "XMP3B", "XMP6A", "XMP6B",
                                             "XMP4A", "XMP4B", "XMP5A", "XMP5B"]),
    "sinks": ("ingmir_buffer", ["XMN4", "XMN8", "XMN7"]),
    "miller capacitors": ("ingmir_buffer", ["XC1A", "XC1B", "XC1C", "XC1D", "XC1E", "XC1F", "XR1"]),
    "turn-round mirror": ("ingmir_a3_ota", ["XMN5", "XMN9", "XMN6", "XMN7", "XMN10", "XMN8"]),
}
FIGURE = re.compile(r"^(ad|acm)\s+=\s+(\S+)", re.M)


class ContributionError(RuntimeError):
    pass


def joined(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def kit_devices(text):
    """(cell, instance) of every kit device inside a subcircuit."""
    found = []
    cell = None
    for line in joined(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
        elif words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words[0][0] in "Xx" and "sky130_fd_pr__" in line:
            found.append((cell, words[0]))
    return found


def silence(text, keep):
    """The netlist with every kit device but those in keep given SILENCED."""
    lines = []
    cell = None
    for line in joined(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower().startswith(".ends"):
            cell = None
        elif cell and words and words[0][0] in "Xx" and "sky130_fd_pr__" in line:
            if (cell, words[0]) not in keep:
                code = line.partition(";")[0]
                code, count = re.subn(r"\bmult=\S+", SILENCED, code)
                line = code if count else f"{code.rstrip()} {SILENCED}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def cmrr_db(log):
    """CMRR in dB from the ad and acm lines of a cmrr bench log."""
    found = dict((name, float(value)) for name, value in FIGURE.findall(log))
    if set(found) != {"ad", "acm"}:
        raise ContributionError(f"the log lacks {sorted({'ad', 'acm'} - set(found))}")
    if found["ad"] <= 0 or found["acm"] <= 0:
        raise ContributionError(f"ad and acm must be positive, found {found}")
    return 20 * math.log10(found["ad"] / found["acm"])


def run(sample, netlists, keep, scratch, spiceinit):
    includes = []
    for path in netlists:
        copy = scratch / path.name
        copy.write_text(silence(path.read_text(), keep))
        includes.append(f'.include "{copy}"')
    (scratch / "cells.spice").write_text("\n".join(includes) + "\n")
    (scratch / "run.sp").write_text((sample / "run.sp").read_text())
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit.resolve()), PDK="sky130A")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, capture_output=True,
                          text=True, env=environment)
    if done.returncode != 0:
        raise ContributionError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return cmrr_db(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample", type=Path, help="one sample's folder of a cmrr run")
    parser.add_argument("--spiceinit", type=Path, required=True,
                        help="the run's folder that holds signoff's .spiceinit")
    arguments = parser.parse_args(argv)

    cells = (arguments.sample / "cells.spice").read_text()
    netlists = [Path(path) for path in re.findall(r'\.include "([^"]+)"', cells)]
    if not netlists:
        raise ContributionError("cells.spice includes no netlist")
    every = {device for path in netlists for device in kit_devices(path.read_text())}
    missing = [(cell, name) for cell, names in GROUPS.values() for name in names
               if (cell, name) not in every]
    if missing:
        raise ContributionError(f"devices not in the netlists: {missing}")

    variants = [("every device", every), ("no device", set())]
    variants += [(label, {(cell, name) for name in names}) for label, (cell, names) in GROUPS.items()]
    # share: the common-mode gain of the variant over that of the whole sample
    print(f"{'mismatch in':24s} {'cmrr_db':>8s} {'share':>6s}")
    whole = None
    with tempfile.TemporaryDirectory() as folder:
        for label, keep in variants:
            cmrr = run(arguments.sample, netlists, keep, Path(folder), arguments.spiceinit)
            whole = cmrr if whole is None else whole
            print(f"{label:24s} {cmrr:8.2f} {10 ** ((whole - cmrr) / 20):6.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ContributionError, OSError) as error:
        sys.exit(f"cmrr_contributions: {error}")
