#!/usr/bin/env python3
"""CMRR or output offset of one mismatch sample with the mismatch of one device group at a time.

The kit draws every device's mismatch as AGAUSS(0,1,1)/sqrt(l*w*mult), and mult scales
nothing else in the device subcircuits, so mult = 1e12 on an instance keeps its random
draw in the sequence (every other device keeps its value) and shrinks its own mismatch a
million times. The deck and the netlist are those of one sample of a `signoff sim
--schematic` run of the cmrr or offset bench; each variant reruns that deck with an edited
copy of the sample's cells.spice.
"""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SILENCED = "mult=1e12"

BUFFER_PAIR_LOWER = ["XMN5A", "XMN5B", "XMN6A", "XMN6B"]
BUFFER_PAIR_UPPER = ["XMN1A", "XMN1B", "XMN2A", "XMN2B"]
BUFFER_LOAD_LOWER = ["XMP7", "XMP8", "XMP7A", "XMP7B", "XMP8A", "XMP8B"]
BUFFER_LOAD_UPPER = ["XMP1", "XMP2", "XMP1A", "XMP1B", "XMP2A", "XMP2B"]
BUFFER_DRIVE = ["XMP3A", "XMP3B", "XMP6A", "XMP6B", "XMP4A", "XMP4B", "XMP5A", "XMP5B"]
BUFFER_SINK = ["XMN4", "XMN8", "XMN7", "XMN4A", "XMN4B", "XMN8A", "XMN8B", "XMN7A", "XMN7B"]
BUFFER_TAIL = ["XMN3", "XMN3A", "XMN3B"]
BUFFER_MILLER = [f"XC1{unit}" for unit in "ABCDEFGHIJKL"] + ["XR1"]
TURN_ROUND = ["XMN5", "XMN9", "XMN6", "XMN7", "XMN10", "XMN8"]
A3_OTA = ["XMN1A", "XMN1B", "XMN2A", "XMN2B", "XR1", "XR2", "XMP1", "XMP2", "XMN3", "XR3", "XMP3", "XMN4"] + [f"XC1{unit}" for unit in "ABCDEFGHI"]

GROUPS = {
    "cmrr": {
        "input pairs, lower": [("ingmir_buffer", BUFFER_PAIR_LOWER)],
        "input pairs, upper": [("ingmir_buffer", BUFFER_PAIR_UPPER)],
        "loads, lower": [("ingmir_buffer", BUFFER_LOAD_LOWER)],
        "loads, upper": [("ingmir_buffer", BUFFER_LOAD_UPPER)],
        "tails": [("ingmir_buffer", BUFFER_TAIL)],
        "drivers and copies": [("ingmir_buffer", BUFFER_DRIVE)],
        "sinks": [("ingmir_buffer", BUFFER_SINK)],
        "miller capacitors": [("ingmir_buffer", BUFFER_MILLER)],
        "turn-round mirror": [("ingmir_a3_ota", TURN_ROUND)],
    },
    "offset": {
        "input pairs": [("ingmir_buffer", BUFFER_PAIR_LOWER + BUFFER_PAIR_UPPER)],
        "loads": [("ingmir_buffer", BUFFER_LOAD_LOWER + BUFFER_LOAD_UPPER)],
        "tails": [("ingmir_buffer", BUFFER_TAIL)],
        "drivers and copies": [("ingmir_buffer", BUFFER_DRIVE)],
        "sinks": [("ingmir_buffer", BUFFER_SINK)],
        "turn-round mirror": [("ingmir_a3_ota", TURN_ROUND)],
        "a3 and r2": [("ingmir_a3_ota", A3_OTA), ("ingmir_r2_segment", "*"), ("ingmir_tgate", "*")],
    },
}
MEASURE = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)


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


def measured(log, names):
    found = {}
    for name, value in MEASURE.findall(log):
        if name in names:
            try:
                found[name] = float(value)
            except ValueError:
                raise ContributionError(f"{name} is not a number: {value}") from None
    missing = sorted(set(names) - set(found))
    if missing:
        raise ContributionError(f"the log lacks {missing}")
    return found


def cmrr_db(log):
    """CMRR in dB from the ad and acm lines of a cmrr bench log."""
    found = measured(log, ("ad", "acm"))
    if found["ad"] <= 0 or found["acm"] <= 0:
        raise ContributionError(f"ad and acm must be positive, found {found}")
    return 20 * math.log10(found["ad"] / found["acm"])


def offset_v(log):
    """OUT - VREF, with its sign, from the settled averages of an offset bench log."""
    found = measured(log, ("out_settled", "ref_settled"))
    return found["out_settled"] - found["ref_settled"]


def share(figure, whole, part):
    """A group's figure against the whole sample's: common-mode gains for cmrr, offsets for offset"""
    if figure == "cmrr":
        return 10 ** ((whole - part) / 20)
    if whole == 0:
        raise ContributionError("the whole sample has no offset to share")
    return part / whole


def members(groups, every):
    variants = [("every device", set(every)), ("no device", set())]
    for label, entries in GROUPS[groups].items():
        keep = set()
        for cell, names in entries:
            keep |= {device for device in every if device[0] == cell and (names == "*" or device[1] in names)}
        variants.append((label, keep))
    return variants


def run(sample, cells, keep, scratch, spiceinit, figure):
    scratch.mkdir()
    (scratch / "cells.spice").write_text(silence(cells, keep))
    shutil.copy(sample / "run.sp", scratch / "run.sp")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit.resolve()), PDK="sky130A")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, capture_output=True,
                          text=True, env=environment)
    if done.returncode != 0:
        raise ContributionError(f"ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return cmrr_db(done.stdout) if figure == "cmrr" else offset_v(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sample", type=Path, help="one sample's folder of a cmrr or offset run")
    parser.add_argument("--figure", choices=sorted(GROUPS), required=True)
    parser.add_argument("--groups", choices=sorted(GROUPS), help="the figure's own groups unless given")
    parser.add_argument("--spiceinit", type=Path, required=True,
                        help="the run's folder that holds signoff's .spiceinit")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    cells = (arguments.sample / "cells.spice").read_text()
    every = set(kit_devices(cells))
    if not every:
        raise ContributionError("cells.spice holds no kit device")
    variants = members(arguments.groups or arguments.figure, every)
    empty = [label for label, keep in variants[2:] if not keep]
    if empty:
        raise ContributionError(f"groups with no device in the netlist: {empty}")
    with tempfile.TemporaryDirectory() as folder, concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        runs = [pool.submit(run, arguments.sample, cells, keep, Path(folder) / str(k), arguments.spiceinit,
                            arguments.figure) for k, (label, keep) in enumerate(variants)]
        figures = [job.result() for job in runs]
    unit = "cmrr_db" if arguments.figure == "cmrr" else "offset_v"
    print(f"{'mismatch in':24s} {unit:>9s} {'share':>7s}")
    for (label, keep), value in zip(variants, figures):
        print(f"{label:24s} {value:9.4g} {share(arguments.figure, figures[0], value):7.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ContributionError, OSError) as error:
        sys.exit(f"contributions: {error}")
