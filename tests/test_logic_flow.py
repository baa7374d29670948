import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULT = ROOT / "tests" / "faults" / "code11_as_28db.patch"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


run_logic = load("run_logic", ROOT / "tests" / "logic" / "run_logic.py")
run_flow = load("run_flow", ROOT / "flow" / "run_flow.py")


def case(name):
    return (CASES / name).read_text()


def copy_logic(folder):
    for part in ("rtl", "tests/logic", "tests/faults", "spice"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


def run_script(script, folder, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(folder / "work"), **environment)
    return subprocess.run([sys.executable, str(script)], cwd=folder, env=env,
                          capture_output=True, text=True, timeout=300)


# logic bench log reader

def test_failures_read_from_bench_logs():
    assert run_logic.read_failures(case("logic_bench_pass.log")) == 0
    assert run_logic.read_failures(case("logic_bench_fail.log")) == 17


@pytest.mark.parametrize("name", ["logic_bench_garbled.log", "logic_bench_crashed.log",
                                  "logic_bench_twice.log", "logic_bench_negative.log"])
def test_bad_bench_logs_fail(name):
    with pytest.raises(run_logic.BenchError):
        run_logic.read_failures(case(name))


# logic bench in Icarus

def test_logic_bench_passes(tmp_path):
    result = run_script(ROOT / "tests" / "logic" / "run_logic.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 0"]
    log = (tmp_path / "work" / "vvp.log").read_text()
    assert "FAIL" not in log


def test_logic_bench_catches_code11_fault(tmp_path):
    tree = copy_logic(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree, check=True, capture_output=True)
    result = run_script(tree / "tests" / "logic" / "run_logic.py", tree)
    assert result.returncode == 0, result.stderr
    assert run_logic.read_failures(result.stdout) > 0
    log = (tree / "work" / "vvp.log").read_text()
    assert "FAIL power-up, code 11" in log
    assert "FAIL code 01" not in log


def test_logic_bench_fails_on_broken_rtl(tmp_path):
    tree = copy_logic(tmp_path / "tree")
    rtl = tree / "rtl" / "ingmir_decoder.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    result = run_script(tree / "tests" / "logic" / "run_logic.py", tree)
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "iverilog exited" in result.stderr


def test_logic_bench_needs_its_tools(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(ROOT / "tests" / "logic" / "run_logic.py", tmp_path, PATH=str(empty))
    assert result.returncode != 0
    assert "failures" not in result.stdout
    assert "missing tool: iverilog" in result.stderr


# routed and KLayout DRC

def test_route_drc_counts():
    assert run_flow.count_route_drc(case("flow_route_drc_clean.rpt")) == 0
    assert run_flow.count_route_drc(case("flow_route_drc_three.rpt")) == 3


def test_garbled_route_drc_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.count_route_drc(case("flow_route_drc_garbled.rpt"))


def test_klayout_drc_counts_multiplicity():
    assert run_flow.count_lyrdb_items(case("flow_drc_clean.lyrdb")) == 0
    assert run_flow.count_lyrdb_items(case("flow_drc_four.lyrdb")) == 4


@pytest.mark.parametrize("text", [case("flow_drc_truncated.lyrdb"), "", "<report-database/>"])
def test_bad_klayout_drc_fails(text):
    with pytest.raises(run_flow.FlowError):
        run_flow.count_lyrdb_items(text)


def test_route_metrics():
    metrics = case("flow_route_metrics.json")
    assert run_flow.read_metric(metrics, "detailedroute__route__drc_errors") == 3
    assert run_flow.read_metric(metrics, "detailedroute__antenna__violating__nets") == 2
    with pytest.raises(run_flow.FlowError):
        run_flow.read_metric(case("flow_route_metrics_no_antenna.json"), "detailedroute__antenna__violating__nets")
    with pytest.raises(run_flow.FlowError):
        run_flow.read_metric("{\"detailedroute__route__drc_errors\": 3", "detailedroute__route__drc_errors")


# timing logs

def test_worst_of_setup_and_hold():
    setup_worse = run_flow.read_sta_log(case("flow_sta_setup_worse.log"))
    assert setup_worse == {"setup": 3.25, "hold": 7.5, "setup_underated": 3.4, "hold_underated": 7.6}
    assert run_flow.worst_slack(setup_worse) == 3.25
    hold_worse = run_flow.read_sta_log(case("flow_sta_hold_worse.log"))
    assert run_flow.worst_slack(hold_worse) == -0.42


@pytest.mark.parametrize("name", ["flow_sta_no_derate.log", "flow_sta_unconstrained.log", "flow_sta_inf.log",
                                  "flow_sta_truncated.log", "flow_sta_unannotated.log"])
def test_bad_timing_logs_fail(name):
    with pytest.raises(run_flow.FlowError):
        run_flow.worst_slack(run_flow.read_sta_log(case(name)))


# figures

def clean_figures(slow, fast):
    return run_flow.figures(case("flow_route_drc_clean.rpt"), case("flow_route_metrics_clean.json"),
                            case("flow_drc_clean.lyrdb"), {"slow": case(slow), "fast": case(fast)})


def test_figures_from_flow_reports():
    result = run_flow.figures(case("flow_route_drc_three.rpt"), case("flow_route_metrics.json"),
                              case("flow_drc_four.lyrdb"),
                              {"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log")})
    assert result == {"violations": 3 + 4 + 2, "slack_slow_ns": 20.5101, "slack_fast_ns": 20.1838}


def test_corners_keep_their_own_slack():
    result = clean_figures("flow_sta_setup_worse.log", "flow_sta_hold_worse.log")
    assert (result["slack_slow_ns"], result["slack_fast_ns"]) == (3.25, -0.42)
    result = clean_figures("flow_sta_hold_worse.log", "flow_sta_setup_worse.log")
    assert (result["slack_slow_ns"], result["slack_fast_ns"]) == (-0.42, 3.25)
    assert clean_figures("flow_sta_slow.log", "flow_sta_fast.log")["violations"] == 0


def test_router_count_must_match_its_report():
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(case("flow_route_drc_clean.rpt"), case("flow_route_metrics.json"),
                         case("flow_drc_clean.lyrdb"),
                         {"slow": case("flow_sta_slow.log"), "fast": case("flow_sta_fast.log")})


def test_figures_need_both_corners():
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(case("flow_route_drc_clean.rpt"), case("flow_route_metrics_clean.json"),
                         case("flow_drc_clean.lyrdb"), {"slow": case("flow_sta_slow.log")})


def test_missing_report_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_text(tmp_path / "5_route_drc.rpt")


def test_timing_script_reads_what_the_log_reader_expects():
    script = run_flow.sta_script("slow.lib", "6_final.v", "6_final.spef", "constraint.sdc", "ingmir_decoder")
    order = ["read_spef 6_final.spef", "read_sdc constraint.sdc", '"== units"', '"== setup_check"',
             '"== annotation"', '"== derated"', "set_timing_derate -early 1.0", '"== underated"', '"== done"']
    positions = [script.index(step) for step in order]
    assert positions == sorted(positions)


def test_constraints_derate_both_ways():
    sdc = (ROOT / "flow" / "constraint.sdc").read_text().split()
    joined = " ".join(sdc)
    assert "set_timing_derate -early 0.95" in joined
    assert "set_timing_derate -late 1.05" in joined


def test_constraints_leave_the_slack_to_the_path():
    lines = (ROOT / "flow" / "constraint.sdc").read_text().splitlines()
    assert "create_clock -name strap_clock -period 10" in lines
    assert "set_input_delay 0 -clock strap_clock [all_inputs]" in lines
    assert "set_output_delay 0 -clock strap_clock [all_outputs]" in lines


def test_flow_script_needs_its_tools(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_script(ROOT / "flow" / "run_flow.py", tmp_path, PATH=str(empty))
    assert result.returncode != 0
    assert "violations" not in result.stdout
    assert "missing tool: make" in result.stderr
