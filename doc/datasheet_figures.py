#!/usr/bin/env python3
"""Draw the datasheet's plots and write its tables from one signoff run of the whole amplifier."""

import argparse
import csv
import datetime
import io
import json
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "post"))
import wrdata  # noqa: E402

SCRIPT = "doc/datasheet_figures.py"
BEGIN = "<!-- results:begin -->"
END = "<!-- results:end -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# a command bench runs its own program, so its source goes by the bench name
COMMAND_SOURCES = {
    "model": "model",
    "logic": "decoder RTL in Icarus",
    "flow": "decoder through the OpenROAD flow",
}

# rows of a command bench that its own short ngspice deck measures on the transistors of its cells,
# labelled by the netlists in that deck's cells.spice
DECK_ROWS = {
    "model_transistor_cmrr": ("sample deck on the {label}",
                              "come from the short ngspice deck that the {bench} bench runs on each sample"),
    "model_cmrr_agreement": ("model against its sample deck on the {label}",
                             "hold the model to the short ngspice deck that the {bench} bench runs on each sample"),
}

# the drawn blocks of the whole amplifier
BLOCKS = {"ingmir_core", "ingmir_a3", "ingmir_bias"}

GAIN_CODES = (("00", 28), ("01", 34), ("10", 40))

# code windows of the function bench (G stepped every 80 ms)
FUNCTION_CODES = (("00", 0.0, 0.08), ("01", 0.08, 0.16), ("10", 0.16, 0.24), ("11", 0.24, 0.32))

ECG_HEADER = ["time_s", "ecg_v", "output_referred_v", "residue_v"]

WIDTH, HEIGHT, DPI = 6.4, 4.0, 100

plt.rcParams.update({"axes.titlesize": 10, "axes.labelsize": 9, "xtick.labelsize": 8, "ytick.labelsize": 8})


class SheetError(Exception):
    pass


@dataclass
class Value:
    where: str
    corner: str
    sample: int | None
    value: float
    netlist: str


@dataclass
class Row:
    name: str
    about: str
    bench: str
    limit: str
    low: float | None
    high: float | None
    unit: str
    status: str
    source: str = ""
    pending: str = ""
    values: list = field(default_factory=list)
    listed_worst: str = ""
    listed_where: str = ""
    listed_least: str = ""
    listed_greatest: str = ""
    deck_netlists: tuple | None = None

    @property
    def bounded(self):
        return self.low is not None or self.high is not None

    @property
    def sampled(self):
        return any(value.sample is not None for value in self.values)

    def margin(self, figure):
        margins = [sign * (figure - bar) for sign, bar in ((1, self.low), (-1, self.high)) if bar is not None]
        return min(margins, default=0.0)

    def worst(self, values=None):
        return min(self.values if values is None else values, key=lambda value: self.margin(value.value))

    def corners(self):
        return list(dict.fromkeys(value.corner for value in self.values))

    def at(self, corner):
        return [value for value in self.values if value.corner == corner]


@dataclass
class Run:
    folder: Path
    name: str
    verdict: str
    version: str
    date: str
    rows: list
    netlists: dict

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SheetError(f"the run has no row {name}")

    def line(self):
        return f"signoff {self.version} run of configuration {self.name} on {self.date} (SIGNOFF {self.verdict})"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise SheetError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SheetError(f"{what}: not finite: {text!r}")
    return value


def shown(path):
    try:
        return path.resolve().relative_to(ROOT)
    except ValueError:
        return path


def fmt(value):
    return "-" if value is None else f"{value:.5g}"


# run folder

def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror}); the folder must hold a whole signoff run") from None
    except ValueError as error:
        raise SheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise SheetError(f"{path}: not a report")
    for key in ("version", "name", "verdict", "checks"):
        if key not in report:
            raise SheetError(f"{path}: no {key}")
    spec = report["checks"].get("spec") if isinstance(report["checks"], dict) else None
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise SheetError(f"{path}: no spec check with items")
    pending = {item.get("name"): item.get("pending", "") for item in spec["items"] if isinstance(item, dict)}
    date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return report, pending, date


def read_config(path, root=ROOT, seen=()):
    """Return (spec rows, benches) in the order signoff reads them: included limits files first."""
    if path.resolve() in seen:
        raise SheetError(f"{path} includes itself")
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    included = config.get("include", [])
    limits, others = [], []
    for other in [included] if isinstance(included, str) else included:
        part = read_config(root / other, root, (*seen, path.resolve()))
        (limits if other.endswith(".limits.toml") else others).append(part)
    specs, benches = [], {}
    for part_specs, part_benches in limits + others + [(config.get("spec", []), config.get("bench", []))]:
        specs += part_specs
        benches.update({bench["name"]: bench for bench in part_benches})
    return specs, benches


def read_csv(path, header, least, short):
    try:
        handle = open(path, newline="", encoding="utf-8")
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror})") from None
    with handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != header:
        raise SheetError(f"{path}: the header is not {','.join(header)}")
    if len(lines) < least + 1:
        raise SheetError(f"{path}: {short}")
    return lines


def read_values(path):
    values = {}
    lines = read_csv(path, VALUES_HEADER, 1, "no values")
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise SheetError(f"{path}:{line_number}: {len(fields)} fields where {len(VALUES_HEADER)} are needed")
        name, where, text, unit, netlist = fields
        match = re.fullmatch(r"(\w+)(?: sample (\d+))?", where)
        if not name or not match:
            raise SheetError(f"{path}:{line_number}: cannot read the row or where: {','.join(fields)}")
        value = Value(where, match[1], int(match[2]) if match[2] else None, number(text, f"{path}:{line_number}"), netlist)
        units = values.setdefault(name, ([], unit))
        if units[1] != unit:
            raise SheetError(f"{path}:{line_number}: {name} in {unit!r} after {units[1]!r}")
        units[0].append(value)
    return values


def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_table(path):
    try:
        lines = [line.strip() for line in path.read_text(encoding="utf-8").splitlines() if line.strip()]
    except OSError as error:
        raise SheetError(f"{path}: cannot read ({error.strerror})") from None
    if len(lines) < 3 or split_cells(lines[0]) != TABLE_HEADER or not re.fullmatch(r"(\|---)+\|", lines[1]):
        raise SheetError(f"{path}: not signoff's specification table")
    table = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = split_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise SheetError(f"{path}:{line_number}: cannot read the line: {line}")
        table.append(dict(zip(TABLE_HEADER, cells)))
    return table


def parse_limit(text, what="limit"):
    if text == "no limit":
        return None, None
    bounds = {"least": None, "most": None}
    for part in text.split(", "):
        match = re.fullmatch(r"at (least|most) (\S+)", part)
        if not match or bounds[match[1]] is not None:
            raise SheetError(f"{what}: cannot read the limit {text!r}")
        bounds[match[1]] = number(match[2], f"{what}: limit {text!r}")
    return bounds["least"], bounds["most"]


def read_netlists(folder, bench):
    """Return (extracted, schematic) cell names from the cells.spice of every run of a deck bench."""
    found = set()
    for cells in sorted((folder / "spec" / bench).glob("*/cells.spice")):
        extracted, schematic = [], []
        for line in cells.read_text().splitlines():
            if match := re.fullmatch(r"\* (\w+), extracted by \w+", line.strip()):
                extracted.append(match[1])
            elif match := re.fullmatch(r'\.include\s+"?[^"]*/(\w+)\.spice"?', line.strip(), re.I):
                schematic.append(match[1])
        found.add((tuple(sorted(extracted)), tuple(sorted(schematic))))
    if not found:
        raise SheetError(f"{folder / 'spec' / bench}: no cells.spice, so the netlists of bench {bench} are unknown")
    if len(found) > 1:
        raise SheetError(f"bench {bench} ran with different netlists in different runs")
    return found.pop()


def netlist_label(netlists):
    extracted, schematic = netlists
    if set(extracted) >= BLOCKS and not schematic:
        return "whole amplifier extracted"
    return "extracted core" if "ingmir_core" in extracted else "extracted layout" if extracted else "schematic"


def netlist_words(netlists):
    extracted, schematic = netlists
    parts = []
    if extracted:
        parts.append(f"{join(extracted)} extracted from the layout")
    if schematic:
        parts.append(f"{join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return " and ".join(parts) or "no cells"


def join(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def close(listed, value):
    return listed != "" and abs(number(listed, "table.md") - value) <= 1e-4 * max(abs(value), 1e-30)


def load_run(folder, config=None):
    folder = Path(folder)
    report, pending, date = read_report(folder)
    config = Path(config) if config else ROOT / "signoff" / f"{report['name']}.toml"
    specs, benches = read_config(config)
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")

    if len(table) != len(specs):
        raise SheetError(f"table.md has {len(table)} rows and {config} has {len(specs)}: the run is not of this configuration")
    known = {spec.get("name") for spec in specs}
    if unknown := [name for name in values if name not in known]:
        raise SheetError(f"values.csv holds rows that {config} does not: {', '.join(unknown)}")

    rows, netlists = [], {}
    for index, (spec, line) in enumerate(zip(specs, table), start=1):
        name, about = spec.get("name", ""), spec.get("about") or spec.get("name", "")
        if line["Row"] != about:
            raise SheetError(f"row {index} of table.md is {line['Row']!r} where {config} has {about!r} ({name})")
        bench = str(spec.get("figure", "")).split(".")[0]
        low, high = parse_limit(line["Limit"], f"row {index} of table.md ({name})")
        for listed, configured in ((low, spec.get("min")), (high, spec.get("max"))):
            if (listed is None) != (configured is None) or listed is not None and not math.isclose(listed, configured, rel_tol=1e-6):
                raise SheetError(f"{name}: table.md gives the limit {line['Limit']!r}, which {config} does not")
        row = Row(name, about, bench, line["Limit"], low, high, line["Unit"], line["Status"],
                  pending=pending.get(name) or "", listed_worst=line["Worst"], listed_where=line["Where"],
                  listed_least=line["Least"], listed_greatest=line["Greatest"])
        if name in values:
            row.values, unit = values[name]
            if unit != row.unit:
                raise SheetError(f"{name} is in {unit!r} in values.csv and in {row.unit!r} in table.md")
            if any(value.sample is not None for value in row.values) != all(value.sample is not None for value in row.values):
                raise SheetError(f"{name} mixes samples and single runs")
            worst, numbers = row.worst(), [value.value for value in row.values]
            if not (close(row.listed_worst, worst.value) and row.listed_where == worst.where
                    and close(row.listed_least, min(numbers)) and close(row.listed_greatest, max(numbers))):
                raise SheetError(f"{name}: table.md gives {row.listed_worst} at {row.listed_where or '-'}, from"
                                 f" {row.listed_least or '-'} to {row.listed_greatest or '-'}, and values.csv does not agree")
        elif row.listed_worst or row.status != "not measured":
            raise SheetError(f"{name}: table.md gives a value and values.csv has none")

        entry = benches.get(bench)
        if not row.values:
            row.source = "-"
        elif entry is None:
            raise SheetError(f"{name}: no [[bench]] {bench} in {config}")
        elif "deck" in entry:
            netlists[bench] = read_netlists(folder, bench)
            row.source = netlist_label(netlists[bench])
        elif name in DECK_ROWS:
            row.deck_netlists = read_netlists(folder, bench)
            row.source = DECK_ROWS[name][0].format(label=netlist_label(row.deck_netlists))
        elif bench in COMMAND_SOURCES:
            row.source = COMMAND_SOURCES[bench]
        else:
            raise SheetError(f"{name}: bench {bench} is a command whose source is not known")
        rows.append(row)

    return Run(folder, report["name"], report["verdict"], report["version"], date, rows, netlists)


# statistics

def spread(row):
    """(least, typ, greatest) of a row measured once a corner."""
    least = min(row.values, key=lambda value: value.value)
    greatest = max(row.values, key=lambda value: value.value)
    typical = row.at("tt")
    return least, typical[0] if typical else None, greatest


def per_corner(row):
    """(corner, median, worst Value, count) for each corner of a sampled row."""
    lines = []
    for corner in row.corners():
        values = row.at(corner)
        lines.append((corner, statistics.median(value.value for value in values), row.worst(values), len(values)))
    return lines


# sources

def source_lines(run, rows):
    described = {}
    for row in rows:
        if row.bench in run.netlists and row.values:
            described.setdefault(row.source, set()).add(netlist_words(run.netlists[row.bench]))
    lines = [f"Rows marked {label} simulate the whole amplifier with {'; '.join(sorted(words))}."
             for label, words in sorted(described.items())]
    if any(row.source == "model" for row in rows):
        lines.append("Rows marked model come from the Python error and noise model.")
    decks = {}
    for row in rows:
        if row.deck_netlists and row.values:
            verb = DECK_ROWS[row.name][1].format(bench=row.bench)
            decks.setdefault(row.source, set()).add((verb, netlist_words(row.deck_netlists)))
    for label, found in sorted(decks.items()):
        for verb, words in sorted(found):
            lines.append(f"Rows marked {label} {verb}, with {words}.")
    for bench, words in COMMAND_SOURCES.items():
        if bench != "model" and any(row.source == words for row in rows):
            lines.append(f"Rows marked {words} come from the {bench} bench.")
    return lines


def origin(run):
    return f"Generated by {SCRIPT} from the {run.line()}."


# reStructuredText

def list_table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        for position, cell in enumerate(line):
            cell = str(cell).replace("|", r"\|")
            # a cell of punctuation alone (%, -) would read as a section underline
            if re.fullmatch(r"[^\w\s]+", cell):
                cell = "\\" + cell
            text.append(("   * - " if position == 0 else "     - ") + (cell or " "))
    return text


def rst_tables(run):
    specified = [row for row in run.rows if row.bounded and not row.sampled]
    sampled = [row for row in run.rows if row.sampled]
    characterised = [row for row in run.rows if not row.bounded and not row.sampled]

    def footer(rows, *words):
        return ["", " ".join([origin(run), *words, *source_lines(run, rows)]), ""]

    lines = []
    for row in specified:
        if row.values:
            least, typical, greatest = spread(row)
            worst = row.worst()
            lines.append([row.name, row.about, fmt(least.value), fmt(typical.value if typical else None),
                          fmt(greatest.value), row.unit, row.limit, worst.where, row.status, row.source])
        else:
            lines.append([row.name, row.about, "-", "-", "-", row.unit, row.limit, "-",
                          "pending" if row.pending else row.status, row.source])
    text = [f".. Generated by {SCRIPT} from {shown(run.folder)}. Run the script again rather than editing this file.", ""]
    text += list_table("Electrical characteristics",
                       ["Row", "Parameter", "Min", "Typ (tt)", "Max", "Unit", "Limit", "Worst at", "Status", "Source"], lines)
    text += footer(specified)

    if sampled:
        lines = []
        for row in sampled:
            for corner, median, worst, count in per_corner(row):
                lines.append([row.name, corner, count, fmt(median), fmt(worst.value),
                              f"sample {worst.sample}", row.unit, row.limit, row.source])
        text += list_table("Mismatch samples, median and worst at each corner",
                           ["Row", "Corner", "Samples", "Median", "Worst", "Worst at", "Unit", "Limit", "Source"], lines)
        text += footer(sampled, "Each sample is one fixed-seed mismatch draw.")

    if characterised:
        lines = []
        for row in characterised:
            if not row.values:
                lines.append([row.name, row.about, "-", "-", "-", "-", "-", row.unit, row.source])
                continue
            least, typical, greatest = spread(row)
            lines.append([row.name, row.about, fmt(least.value), least.where, fmt(typical.value if typical else None),
                          fmt(greatest.value), greatest.where, row.unit, row.source])
        text += list_table("Characterised, not specified",
                           ["Row", "Parameter", "Min", "Min at", "Typ (tt)", "Max", "Max at", "Unit", "Source"], lines)
        text += footer(characterised, "These rows have no limit and gate nothing.")
    return "\n".join(text)


# Markdown for the README

def markdown_results(run):
    text = [f"<!-- generated by {SCRIPT}; run it again rather than editing between the markers -->", "",
            " ".join([origin(run), *source_lines(run, run.rows)]), "",
            "| Row | Limit | Typ (tt) | Worst | Unit | Where | Source | Status |", "|---" * 8 + "|"]
    for row in run.rows:
        status = "pending" if row.pending and not row.values else "characterised" if not row.bounded and row.values else row.status
        if not row.values:
            typical = worst = where = "-"
        elif row.sampled:
            tt = row.at("tt")
            typical = f"{fmt(statistics.median(value.value for value in tt))} (median)" if tt else "-"
            worst, where = fmt(row.worst().value), row.worst().where
        else:
            least, tt, greatest = spread(row)
            typical = fmt(tt.value) if tt else "-"
            if row.bounded:
                worst, where = fmt(row.worst().value), row.worst().where
            else:
                worst, where = f"{fmt(least.value)} to {fmt(greatest.value)}", f"{least.where}, {greatest.where}"
        cells = [row.name, row.limit if row.bounded else "none", typical, worst, row.unit, where, row.source, status]
        text.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(text) + "\n"


def replace_between_markers(text, block, path="the file"):
    lines = text.splitlines(keepends=True)
    begins = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(begins) != 1 or len(ends) != 1:
        raise SheetError(f"{path} needs exactly one {BEGIN} line and one {END} line")
    if ends[0] < begins[0]:
        raise SheetError(f"{path}: {END} comes before {BEGIN}")
    return "".join(lines[:begins[0] + 1]) + block + "".join(lines[ends[0]:])


# plot data

def bench_file(run, bench, corner, name):
    path = run.folder / "spec" / bench / corner / name
    if not path.is_file():
        raise SheetError(f"{path}: missing; the run must come from benches that write it")
    return path


def read_wrdata(path, vectors):
    try:
        return wrdata.read(path, vectors)
    except wrdata.WrdataError as error:
        raise SheetError(str(error)) from None


def gain_data(run):
    curves = []
    for code, nominal in GAIN_CODES:
        frequency, (gain,) = read_wrdata(bench_file(run, "bandwidth", "tt", f"bandwidth_code{code}.dat"), 1)
        if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise SheetError(f"bandwidth_code{code}.dat: frequency does not rise from above zero")
        curves.append((code, nominal, frequency, gain))
    return curves


def noise_data(run):
    corners = sorted(path.name for path in (run.folder / "spec" / "noise").glob("*") if path.is_dir())
    if "tt" not in corners:
        raise SheetError(f"{run.folder / 'spec' / 'noise' / 'tt'}: missing")
    curves = []
    for corner in ["tt"] + [name for name in corners if name != "tt"]:
        frequency, (density,) = read_wrdata(bench_file(run, "noise", corner, "noise_density.dat"), 1)
        if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
            raise SheetError(f"noise_density.dat at {corner}: frequency or density out of order")
        curves.append((corner, frequency, density))
    return curves


def function_data(run):
    time, (vin, vout) = read_wrdata(bench_file(run, "function", "tt", "function.dat"), 2)
    if time[0] > 0 or time[-1] < FUNCTION_CODES[-1][2] * (1 - 1e-6):
        raise SheetError(f"function.dat spans {time[0]:g} to {time[-1]:g} s, not the four code windows")
    return time, vin, vout


def ecg_data(run, corner="tt"):
    path = run.folder / "spec" / "model" / corner / "ecg.csv"
    lines = read_csv(path, ECG_HEADER, 2, "fewer than two samples")
    data = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(ECG_HEADER):
            raise SheetError(f"{path}:{line_number}: {len(fields)} fields where {len(ECG_HEADER)} are needed")
        data.append([number(text, f"{path}:{line_number}") for text in fields])
    data = np.array(data).T
    if np.any(np.diff(data[0]) <= 0):
        raise SheetError(f"{path}: time does not rise")
    return data


def cmrr_data(run):
    row = run.row("cmrr_50hz")
    if not row.sampled or row.low is None:
        raise SheetError("cmrr_50hz has no mismatch samples or no lower limit")
    return row, [(corner, np.array([value.value for value in row.at(corner)])) for corner in row.corners()]


# plots

def stamp(figure, run, source):
    text = textwrap.fill(f"{SCRIPT}, {run.line()}. {source}.", 150)
    figure.text(0.01, 0.01, text, fontsize=6, color="0.35", va="bottom")


def deck_source(run, bench):
    if bench not in run.netlists:
        raise SheetError(f"no row of bench {bench} was measured, so its netlists are unknown")
    return f"Whole amplifier, {netlist_words(run.netlists[bench])}"


def png(figure, run, title):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={
        "Title": title, "Software": SCRIPT, "Source": run.line()})
    plt.close(figure)
    return buffer.getvalue()


def plot_gain(run, curves):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for code, nominal, frequency, gain in curves:
        axes.semilogx(frequency, gain, label=f"G = {code} ({nominal} dB)")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title("Gain against frequency, tt")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower left", fontsize=8)
    figure.subplots_adjust(bottom=0.2)
    stamp(figure, run, deck_source(run, "bandwidth") + ", bandwidth bench")
    return png(figure, run, "Gain against frequency")


def plot_cmrr(run, row, corners):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for position, (corner, samples) in enumerate(corners):
        offsets = np.linspace(-0.25, 0.25, len(samples)) if len(samples) > 1 else np.zeros(1)
        axes.plot(position + offsets, np.sort(samples), "o", markersize=3, color="tab:blue")
        axes.plot([position - 0.3, position + 0.3], [np.median(samples)] * 2, color="tab:blue", linewidth=1)
    axes.axhline(row.low, color="tab:red", linestyle="--", linewidth=1, label=f"limit {row.low:g} {row.unit}")
    axes.set_xticks(range(len(corners)), [corner for corner, _ in corners], fontsize=8)
    axes.set_ylabel(f"CMRR at 50 Hz ({row.unit})")
    axes.set_title("CMRR mismatch samples at each corner, line at the median")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.subplots_adjust(bottom=0.2)
    stamp(figure, run, deck_source(run, row.bench) + f", {row.bench} bench, {len(corners[0][1])} samples a corner")
    return png(figure, run, "CMRR samples")


def plot_noise(run, curves):
    figure, axes = plt.subplots(figsize=(WIDTH, HEIGHT))
    for corner, frequency, density in curves:
        axes.loglog(frequency, 1e6 * density, label=corner)
    axes.yaxis.set_major_locator(matplotlib.ticker.LogLocator(subs=(1, 2, 3, 5)))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (\u00b5V/\u221aHz)")
    axes.set_title("Input-referred noise density, 40 dB, 1 kohm in each lead")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.subplots_adjust(bottom=0.2)
    stamp(figure, run, deck_source(run, "noise") + ", noise bench, resistor bodies added as white noise")
    return png(figure, run, "Input-referred noise density")


def plot_function(run, time, vin, vout):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    top.plot(1e3 * time, 1e3 * vin, linewidth=0.6)
    bottom.plot(1e3 * time, 1e3 * vout, linewidth=0.6, color="tab:green")
    top.set_ylabel("INP - INN (mV)")
    bottom.set_ylabel("OUT - VREF (mV)")
    bottom.set_xlabel("Time (ms)")
    for code, start, stop in FUNCTION_CODES:
        for axes in (top, bottom):
            axes.axvline(1e3 * start, color="0.6", linewidth=0.6)
        top.text(1e3 * (start + stop) / 2, 1.0, f"G = {code}", transform=top.get_xaxis_transform(),
                 ha="center", va="bottom", fontsize=8)
    top.set_title("5 mVpp at 40 Hz with 100 mVpp of 50 Hz common mode, tt", pad=14)
    figure.subplots_adjust(bottom=0.2, hspace=0.1)
    stamp(figure, run, deck_source(run, "function") + ", function bench, tt")
    return png(figure, run, "Function transient")


def plot_ecg(run, data):
    time, ecg, referred, residue = data
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH, HEIGHT))
    top.plot(time, 1e3 * ecg, linewidth=0.8, label="ECG at the input")
    top.plot(time, 1e3 * referred, linewidth=0.8, linestyle="--", label="output divided by the gain")
    bottom.plot(time, 1e6 * residue, linewidth=0.6, color="tab:red")
    top.set_ylabel("mV")
    bottom.set_ylabel("50 Hz residue (\u00b5V)")
    bottom.set_xlabel("Time (s)")
    top.legend(fontsize=8, loc="upper right")
    top.set_title("ECG record through the model, tt, no mismatch, referred to the input")
    figure.subplots_adjust(bottom=0.2, hspace=0.1)
    stamp(figure, run, "Python error and noise model, tt")
    return png(figure, run, "ECG record")


def render(run):
    """All outputs in memory, so that nothing is written unless every input was read."""
    cmrr = cmrr_data(run)
    gain, noise, function, ecg = gain_data(run), noise_data(run), function_data(run), ecg_data(run)
    plots = {
        "gain_frequency.png": plot_gain(run, gain),
        "cmrr_samples.png": plot_cmrr(run, *cmrr),
        "noise_density.png": plot_noise(run, noise),
        "function_transient.png": plot_function(run, *function),
        "model_ecg.png": plot_ecg(run, ecg),
    }
    return plots, rst_tables(run) + "\n", markdown_results(run)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=str(ROOT / "build" / "signoff" / "ingmir"), help="signoff run folder")
    parser.add_argument("--config", help="the run's configuration (default signoff/NAME.toml from report.json)")
    parser.add_argument("--plots", default=str(ROOT / "doc" / "plots"))
    parser.add_argument("--tables", default=str(ROOT / "doc" / "datasheet_tables.rst"))
    parser.add_argument("--readme", help="Markdown file whose results markers take the results table")
    args = parser.parse_args(argv)

    try:
        run = load_run(args.run, args.config)
        readme = None
        if args.readme:
            path = Path(args.readme)
            try:
                original = path.read_text(encoding="utf-8")
            except OSError as error:
                raise SheetError(f"{path}: cannot read ({error.strerror})") from None
            replace_between_markers(original, "", path)
        plots, tables, results = render(run)
        if args.readme:
            readme = replace_between_markers(original, results, path)
    except SheetError as error:
        print(f"datasheet_figures: {error}", file=sys.stderr)
        return 1

    folder = Path(args.plots)
    folder.mkdir(parents=True, exist_ok=True)
    for name, data in plots.items():
        (folder / name).write_bytes(data)
    Path(args.tables).write_text(tables, encoding="utf-8")
    if readme is not None:
        Path(args.readme).write_text(readme, encoding="utf-8")
    print(f"wrote {len(plots)} plots in {folder} and {args.tables}"
          + f", and the results in {args.readme}" * bool(args.readme) + f", from {run.line()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
