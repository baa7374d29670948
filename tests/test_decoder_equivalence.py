import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tests" / "logic" / "decoder_equivalence.py"
FAULT = ROOT / "tests" / "faults" / "code11_as_28db.patch"

spec = importlib.util.spec_from_file_location("decoder_equivalence", SCRIPT)
equivalence = importlib.util.module_from_spec(spec)
spec.loader.exec_module(equivalence)


@pytest.fixture(scope="module")
def kit():
    pins = equivalence.kit_pin_orders(equivalence.KIT_SPICE.read_text())
    outputs = equivalence.liberty_outputs(equivalence.KIT_LIBERTY.read_text(),
                                          ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1"])
    return pins, outputs


@pytest.fixture(scope="module")
def cases():
    return equivalence.read_subckts((ROOT / "tests" / "cases" / "logic_cells_sample.spice").read_text())


def netlist(kit, cases, name):
    pins, outputs = kit
    instances = equivalence.cell_instances(cases[name], pins)
    return equivalence.cell_netlist(cases[name], instances, outputs, name)


def run(args, folder, **environment):
    env = dict(os.environ, **environment)
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(folder / "work"), *args],
                          env=env, capture_output=True, text=True, timeout=300)


def test_kit_pin_order(kit):
    pins, outputs = kit
    assert pins["sky130_fd_sc_hd__nor2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert outputs == {"sky130_fd_sc_hd__inv_1": {"Y"}, "sky130_fd_sc_hd__nor2_1": {"Y"}}


def test_netlist_of_known_cells(kit, cases):
    assert netlist(kit, cases, "sample") == "\n".join([
        "module sample (A, B, Y, YB);",
        "  input A;",
        "  input B;",
        "  output Y;",
        "  output YB;",
        "  sky130_fd_sc_hd__nor2_1 xnor (.A(A), .B(B), .Y(Y));",
        "  sky130_fd_sc_hd__inv_1 xinv (.A(Y), .Y(YB));",
        "endmodule",
        "",
    ])
    assert "  wire mid;" in netlist(kit, cases, "inner_net").splitlines()


@pytest.mark.parametrize("name", ["swapped_supply", "wrong_kit", "missing_node", "two_drivers", "floating_net"])
def test_bad_netlists_fail(kit, cases, name):
    with pytest.raises(equivalence.NetlistError):
        netlist(kit, cases, name)


def test_transistor_decoder_equals_rtl(tmp_path):
    result = run([], tmp_path)
    assert result.returncode == 0, result.stderr
    assert "equals" in result.stdout
    assert "no model found: SUCCESS!" in (tmp_path / "work" / "yosys.log").read_text()


def test_code11_fault_breaks_equivalence(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    result = run(["--rtl", str(tmp_path / "rtl" / "ingmir_decoder.sv")], tmp_path)
    assert result.returncode != 0
    assert "differs" in result.stderr
    assert "G0=1 G1=1" in result.stderr


def test_equivalence_needs_yosys(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run([], tmp_path, PATH=str(empty))
    assert result.returncode != 0
    assert "missing tool: yosys" in result.stderr
