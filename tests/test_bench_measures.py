"""Tests of the measurements and guards written inside the benches.

Each bench runs in ngspice with its own rig, guard and control script, with the amplifier
replaced by a stand-in from tests/cases whose poles, and so whose answers, are known.
"""
import re
import subprocess

import numpy as np
import pytest

from postrun import ROOT

FIGURE = re.compile(r"^(\w+) = (\S+)$")

CLOSED = dict(f28=5e3, f34=2e3, f40=10e3, xoff=0, xearly=0, outoff=0, idd=0)
RIG_BIAS_UA = 0.1  # the rig's IBIAS source is fed from VDD
OPEN = dict(a0=1000, f1=100, fcm2=80e3, fdm2=300e3, f28=60e3, f34=150e3, f40=400e3,
            g28=1, g34=1, g40=1, outoff=0)


def bench_deck(bench, stand_in, params):
    """The bench deck with the amplifier replaced by a stand-in and the rig's parameters set."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8 vcm=0.9",
            ".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items())]
    replaced = 0
    for line in lines[1:]:
        if line.startswith(".include ../spice/ingmir.spice"):
            line = f".include {ROOT / 'tests' / 'cases' / stand_in}"
            replaced += 1
        elif line.startswith(".include "):
            line = f".include {ROOT / 'benches' / line.split()[1]}"
        deck.append(line)
    assert replaced == 1, f"{bench}.sp does not include the amplifier once"
    return "\n".join(deck) + "\n"


def run_bench(tmp_path, bench, stand_in, params):
    (tmp_path / "run.sp").write_text(bench_deck(bench, stand_in, params))
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    found = {}
    for line in spice.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def two_pole_margin(a0, f1, f2):
    """Phase margin in degrees of a0 / ((1 + j f/f1) (1 + j f/f2)), by bisection on |loop| = 1."""
    def loop(f):
        return a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2))
    low, high = f1, 1e9
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if abs(loop(middle)) > 1 else (low, middle)
    return 180 + np.degrees(np.angle(loop(low)))


def closed(bench, tmp_path, **changes):
    return run_bench(tmp_path, bench, "stand_in_closed.spice", {**CLOSED, **changes})


def bandwidth(tmp_path, **changes):
    return closed("bandwidth", tmp_path, **changes)


def stability(tmp_path, **changes):
    return run_bench(tmp_path, "stability", "stand_in_open.spice", {**OPEN, **changes})


@pytest.mark.parametrize("poles", [(5e3, 2e3, 10e3), (2e3, 10e3, 5e3), (10e3, 5e3, 2e3)])
def test_bandwidth_reports_each_pole_and_the_lowest(tmp_path, poles):
    f28, f34, f40 = poles
    found = bandwidth(tmp_path, f28=f28, f34=f34, f40=f40)
    for name, pole in zip(("bw_28db_hz", "bw_34db_hz", "bw_40db_hz"), poles):
        assert found[name] == pytest.approx(pole, rel=0.02)
    assert found["bw_min_hz"] == pytest.approx(min(poles), rel=0.02)
    assert found["bw_ratio"] == pytest.approx(f40 / f28, rel=0.03)


def test_bandwidth_prints_no_figure_when_x_is_off_vref(tmp_path):
    found = bandwidth(tmp_path, xoff=0.2)
    assert "bw_min_hz" not in found and "bw_ratio" not in found


def test_bandwidth_prints_no_figure_when_one_code_has_no_edge(tmp_path):
    # a pole far above the 1 MHz sweep leaves code 01 without a -3 dB point
    found = bandwidth(tmp_path, f34=1e8)
    assert "bw_28db_hz" in found and "bw_40db_hz" in found
    assert "bw_min_hz" not in found and "bw_ratio" not in found


@pytest.mark.parametrize("poles", [(80e3, 300e3), (300e3, 80e3)])
def test_stability_reports_the_worse_buffer_loop(tmp_path, poles):
    fcm2, fdm2 = poles
    found = stability(tmp_path, fcm2=fcm2, fdm2=fdm2)
    expected_cm = two_pole_margin(OPEN["a0"], OPEN["f1"], fcm2)
    expected_dm = two_pole_margin(OPEN["a0"], OPEN["f1"], fdm2)
    assert found["pm_buffer_cm_deg"] == pytest.approx(expected_cm, abs=1)
    assert found["pm_buffer_dm_deg"] == pytest.approx(expected_dm, abs=1)
    assert found["pm_buffer_deg"] == pytest.approx(min(expected_cm, expected_dm), abs=1)


@pytest.mark.parametrize("poles", [(60e3, 150e3, 400e3), (400e3, 60e3, 150e3), (400e3, 150e3, 60e3)])
def test_stability_reports_the_worst_a3_code(tmp_path, poles):
    f28, f34, f40 = poles
    found = stability(tmp_path, f28=f28, f34=f34, f40=f40)
    expected = [two_pole_margin(OPEN["a0"], OPEN["f1"], pole) for pole in poles]
    for name, margin in zip(("pm_tia_28_deg", "pm_tia_34_deg", "pm_tia_40_deg"), expected):
        assert found[name] == pytest.approx(margin, abs=1)
    assert found["pm_tia_deg"] == pytest.approx(min(expected), abs=1)


def test_stability_prints_no_figure_when_out_is_off_the_rails(tmp_path):
    found = stability(tmp_path, outoff=-1.5)
    assert "pm_buffer_deg" not in found and "pm_tia_deg" not in found


def test_stability_prints_no_figure_when_one_loop_never_crosses_0_db(tmp_path):
    found = stability(tmp_path, g34=1e-4)
    assert "pm_tia_28_deg" in found and "pm_tia_40_deg" in found
    assert "pm_buffer_deg" not in found and "pm_tia_deg" not in found


@pytest.mark.parametrize("outoff", [0.12, -0.12])
def test_offset_reports_the_size_of_the_output_offset(tmp_path, outoff):
    found = closed("offset", tmp_path, outoff=outoff)
    assert found["offset_v"] == pytest.approx(abs(outoff), rel=0.02)


def test_offset_prints_no_figure_when_x_is_off_vref(tmp_path):
    assert "offset_v" not in closed("offset", tmp_path, outoff=0.12, xoff=0.2)


def test_idd_reports_the_current_drawn_from_vdd(tmp_path):
    found = closed("idd", tmp_path, idd=3e-6)
    assert found["idd_ua"] == pytest.approx(3 + RIG_BIAS_UA, rel=0.01)


def test_idd_prints_no_figure_when_out_is_off_the_rails(tmp_path):
    assert "idd_ua" not in closed("idd", tmp_path, idd=3e-6, outoff=-1.5)


@pytest.mark.parametrize("bench", ["thd", "function"])
def test_transient_data_file_only_from_a_settled_state(tmp_path, bench):
    settled, off = tmp_path / "settled", tmp_path / "off"
    settled.mkdir()
    off.mkdir()
    closed(bench, settled)
    closed(bench, off, xoff=0.2)
    assert (settled / f"{bench}.dat").exists()
    assert not (off / f"{bench}.dat").exists()


def test_function_data_file_not_written_after_a_false_state_at_code_00(tmp_path):
    closed("function", tmp_path, xearly=0.2)
    assert not (tmp_path / "function.dat").exists()


def test_gain_reports_the_flat_gain_in_db(tmp_path):
    assert closed("gain", tmp_path)["gain_db"] == pytest.approx(20.0, abs=0.1)


def test_gain_prints_no_figure_when_x_is_off_vref(tmp_path):
    assert "gain_db" not in closed("gain", tmp_path, xoff=-0.2)
