#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN_CONFIG = "flow/config.mk"
FLOW_LIMIT_S = 1800
STA_LIMIT_S = 300
NUM_CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout", "sta")
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise FlowError(f"missing report: {path}")
    return path.read_text(errors="replace")


# report readers

def count_route_drc(text):
    """Violations in a detailed router DRC report, which is empty when clean."""
    count = 0
    expect_detail = False
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped:
            continue
        if re.fullmatch(r"violation type: \S.*", stripped):
            count += 1
            expect_detail = True
        elif expect_detail and re.fullmatch(r"(srcs:.*|bbox = .* on Layer \S+|(comment|congestion information): .*)",
                                            stripped):
            continue
        else:
            raise FlowError(f"routed DRC report line {number} not understood: {stripped!r}")
    return count


def count_lyrdb_items(text):
    """Markers in a KLayout report database, counted with their multiplicity."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report is not XML: {error}")
    if root.tag != "report-database":
        raise FlowError(f"KLayout DRC report has root <{root.tag}>")
    items = root.find("items")
    if items is None or root.find("categories") is None:
        raise FlowError("KLayout DRC report lacks its categories or items")
    count = 0
    for item in items:
        if item.tag != "item":
            raise FlowError(f"KLayout DRC report holds <{item.tag}> among its items")
        multiplicity = item.findtext("multiplicity", default="1").strip()
        if not multiplicity.isdigit() or int(multiplicity) < 1:
            raise FlowError(f"KLayout DRC item with multiplicity {multiplicity!r}")
        count += int(multiplicity)
    return count


def read_metric(text, key):
    """A whole-number metric from an ORFS stage's JSON log."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"metrics are not JSON: {error}")
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"metric {key} missing or not a count: {value!r}")
    return value


def read_sta_log(text):
    """Setup and hold slack with the SDC's derate and with the derate removed, and the checks around them."""
    sections = re.split(r"^== (\w+)$", text, flags=re.M)
    if len(sections) < 3:
        raise FlowError("timing log has no sections")
    found = {}
    for name, body in zip(sections[1::2], sections[2::2]):
        if name in found:
            raise FlowError(f"timing log repeats section {name}")
        found[name] = body

    for name in ("units", "setup_check", "annotation", "derated", "underated", "done"):
        if name not in found:
            raise FlowError(f"timing log lacks section {name}")
    if not re.search(r"^\s*time 1ns\s*$", found["units"], flags=re.M):
        raise FlowError("timing is not in ns")
    if found["setup_check"].strip():
        raise FlowError(f"check_setup reports: {found['setup_check'].strip().splitlines()[0]}")
    for label in ("unannotated", "partially unannotated"):
        match = re.search(rf"^Found (\d+) {label} drivers\.$", found["annotation"], flags=re.M)
        if not match:
            raise FlowError(f"timing log lacks the count of {label} drivers")
        if int(match.group(1)) != 0:
            raise FlowError(f"{match.group(1)} {label} drivers in the parasitics")

    slack = {}
    for name in ("derated", "underated"):
        for kind, key in (("max", "setup"), ("min", "hold")):
            lines = re.findall(rf"^worst slack {kind} (.*)$", found[name], flags=re.M)
            if len(lines) != 1 or not re.fullmatch(NUMBER, lines[0].strip()):
                raise FlowError(f"{name} {key} slack not read: {lines!r}")
            slack[f"{key}_{name}" if name == "underated" else key] = float(lines[0])
    return slack


def worst_slack(slack):
    """Worse of setup and hold, after checking that the derate moved both."""
    if not slack["setup"] < slack["setup_underated"] or not slack["hold"] < slack["hold_underated"]:
        raise FlowError(f"the derate did not reduce both slacks: {slack}")
    return min(slack["setup"], slack["hold"])


def figures(route_drc_report, route_metrics, drc_database, sta_logs):
    """The three signoff figures from the routed DRC report, the router's metrics, KLayout's markers
    and one timing log for each of the slow and fast corners."""
    if sorted(sta_logs) != ["fast", "slow"]:
        raise FlowError(f"timing logs for {sorted(sta_logs)}, not slow and fast")
    route_drc = count_route_drc(route_drc_report)
    if read_metric(route_metrics, "detailedroute__route__drc_errors") != route_drc:
        raise FlowError("the router's DRC count differs from its report")
    antenna = read_metric(route_metrics, "detailedroute__antenna__violating__nets")
    klayout_drc = count_lyrdb_items(drc_database)
    return {
        "violations": route_drc + klayout_drc + antenna,
        "slack_slow_ns": worst_slack(read_sta_log(sta_logs["slow"])),
        "slack_fast_ns": worst_slack(read_sta_log(sta_logs["fast"])),
    }


# flow and timing runs

def run(command, log, limit, cwd=ROOT):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, timeout=limit)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{' '.join(command[:3])} ran over {limit} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:3])} exited {result.returncode}, see {log}")


def flow_variables(make, names, log):
    run(make + [f"print-{name}" for name in names], log, 120)
    values = {}
    for line in log.read_text().splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow variables not set: {', '.join(missing)}")
    return values


def sta_script(liberty, netlist, spef, sdc, design):
    return "\n".join([
        f"read_liberty {liberty}",
        f"read_verilog {netlist}",
        f"link_design {design}",
        f"read_spef {spef}",
        f"read_sdc {sdc}",
        'puts "== units"',
        "report_units",
        'puts "== setup_check"',
        "check_setup -verbose",
        'puts "== annotation"',
        "report_parasitic_annotation",
        'puts "== derated"',
        "report_checks -path_delay min_max -digits 4",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        # the same paths without the derate, to prove that the SDC's derate was in force
        "set_timing_derate -early 1.0",
        "set_timing_derate -late 1.0",
        'puts "== underated"',
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
        'puts "== done"',
        "",
    ])


def main():
    started = time.monotonic()
    flow_home = Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow-work").resolve()
    work = folder / "orfs"

    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # a stale run must not stand in for this one
    folder.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(work, ignore_errors=True)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
            f"WORK_HOME={work}", f"NUM_CORES={NUM_CORES}", f"FLOW_HOME={flow_home}"]
    run(make, folder / "flow.log", FLOW_LIMIT_S)
    run(make + ["drc"], folder / "drc.log", FLOW_LIMIT_S)

    names = ["DESIGN_NAME", "CORNERS", "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"]
    variables = flow_variables(make, names, folder / "variables.log")
    corners = variables["CORNERS"].split()
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow's corners are {corners}, not slow and fast")
    liberty = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners], folder / "liberty.log")
    results = Path(variables["RESULTS_DIR"])
    reports = Path(variables["REPORTS_DIR"])
    logs = Path(variables["LOG_DIR"])

    netlist = results / "6_final.v"
    spef = results / "6_final.spef"
    for path in (netlist, spef):
        read_text(path)
    sta_logs = {}
    for corner in corners:
        files = liberty[f"{corner.upper()}_LIB_FILES"].split()
        if len(files) != 1 or not Path(files[0]).is_file():
            raise FlowError(f"{corner} corner needs one Liberty file, has {files}")
        script = folder / f"sta_{corner}.tcl"
        script.write_text(sta_script(files[0], netlist, spef, ROOT / variables["SDC_FILE"],
                                     variables["DESIGN_NAME"]))
        log = folder / f"sta_{corner}.log"
        run(["sta", "-no_init", "-no_splash", "-exit", str(script)], log, STA_LIMIT_S)
        sta_logs[corner] = read_text(log)

    result = figures(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.json"),
                     read_text(reports / "6_drc.lyrdb"), sta_logs)
    print(f"flow: finished in {time.monotonic() - started:.0f} s", file=sys.stderr)
    print(f"violations = {result['violations']}")
    print(f"slack_slow_ns = {result['slack_slow_ns']:.4f}")
    print(f"slack_fast_ns = {result['slack_fast_ns']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
