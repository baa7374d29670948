"""Tests of the measurements and guards written inside the benches.

Each bench runs in ngspice with its own rig, guard and control script, with the amplifier
replaced by a stand-in from tests/cases whose poles, and so whose answers, are known.
"""
import re
import subprocess

import numpy as np
import pytest

from postrun import ROOT, run_script

FIGURE = re.compile(r"^(\w+) = (\S+)$")

CLOSED = dict(gain=10, cmgain=0, f28=5e3, f34=2e3, f40=10e3, xoff=0, xearly=0, outoff=0, idd=0, bufoff=0)
RIG_BIAS_UA = 0.1  # the rig's IBIAS source is fed from VDD
# the gates' load pole, 1/(2 pi zout cgate), sits at 10 GHz unless a test moves it
OPEN = dict(a0=1000, f1=100, fcm2=80e3, fdm2=300e3, f28=60e3, f34=150e3, f40=400e3, f11=400e3,
            g28=1, g34=1, g40=1, g11=1, zout=1e3, cgate=1.59155e-14, outoff=0, bufoff=0)
LOOPS = ["--group", "buffer", "cm", "dm", "--group", "tia", "00", "01", "10", "11"]


def bench_deck(bench, stand_in, params, guard="opguard.sp"):
    """The bench deck with the amplifier replaced by a stand-in and the rig's parameters set."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    deck = [lines[0], ".param vdd=1.8 vcm=0.9",
            ".param " + " ".join(f"{name}={value:.9g}" for name, value in params.items())]
    replaced = 0
    for line in lines[1:]:
        if line.startswith(".include ../spice/ingmir.spice"):
            line = f".include {ROOT / 'tests' / 'cases' / stand_in}"
            replaced += 1
        elif line.startswith(".include ../build/"):
            # blocks that stay schematic in a drawn block's own configuration; the stand-in is all of them
            continue
        elif line.startswith(".include opguard.sp"):
            line = f".include {guard}"
        elif line.startswith(".include "):
            line = f".include {ROOT / 'benches' / line.split()[1]}"
        deck.append(line)
    assert replaced == 1, f"{bench}.sp does not include the amplifier once"
    return "\n".join(deck) + "\n"


def guard_without_follow(folder):
    """The guard as it stood before op_follow: a copy whose op_follow always holds."""
    text = (ROOT / "benches" / "opguard.sp").read_text()
    # ngspice 45 crashed on the bandwidth deck when the body was the bare constant 1
    lines = [re.sub(r"^define op_follow\(out1, in1, out2, in2\) .*$",
                    "define op_follow(out1, in1, out2, in2) abs(out1 - in1) ge 0 and abs(out2 - in2) ge 0", line)
             for line in text.splitlines()]
    assert lines != text.splitlines(), "opguard.sp defines no op_follow"
    path = folder / "old_guard.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_bench(tmp_path, bench, stand_in, params, guard=None):
    guard = guard or ROOT / "benches" / "opguard.sp"
    (tmp_path / "run.sp").write_text(bench_deck(bench, stand_in, params, guard))
    spice = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert spice.returncode == 0, spice.stdout + spice.stderr
    return printed_figures(spice.stdout)


def printed_figures(text):
    """The "name = number" lines of a bench's or post script's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def pole_margins(a0, *poles):
    """Phase and gain margin of a0 / prod(1 + j f/p), by bisection on |loop| = 1 and on its phase."""
    def loop(f):
        return a0 / np.prod([1 + 1j * f / pole for pole in poles])

    def bisect(above):
        low, high = poles[0], 1e12
        for _ in range(200):
            middle = np.sqrt(low * high)
            low, high = (middle, high) if above(middle) else (low, middle)
        return low

    unity = bisect(lambda f: abs(loop(f)) > 1)
    phase_margin = 180 + np.degrees(np.angle(loop(unity)))
    if len(poles) < 3:
        return phase_margin, None
    turn = bisect(lambda f: sum(np.arctan(f / pole) for pole in poles) < np.pi)
    return phase_margin, -20 * np.log10(abs(loop(turn)))


def two_pole_margin(a0, f1, f2):
    return pole_margins(a0, f1, f2)[0]


def closed(bench, tmp_path, **changes):
    return run_bench(tmp_path, bench, "stand_in_closed.spice", {**CLOSED, **changes})


def bandwidth(tmp_path, **changes):
    return closed("bandwidth", tmp_path, **changes)


def stability(tmp_path, **changes):
    """The stability bench and its post script on the stand-in; figures the script could not give are absent."""
    run_bench(tmp_path, "stability", "stand_in_open.spice", {**OPEN, **changes})
    post = run_script("loop.py", tmp_path, "--dir", str(tmp_path), *LOOPS)
    return printed_figures(post.stdout)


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
    assert found["pm_buffer_cm_deg"] == pytest.approx(expected_cm, abs=0.5)
    assert found["pm_buffer_dm_deg"] == pytest.approx(expected_dm, abs=0.5)
    assert found["pm_buffer_deg"] == pytest.approx(min(expected_cm, expected_dm), abs=0.5)


@pytest.mark.parametrize("poles", [(60e3, 150e3, 400e3, 300e3), (400e3, 60e3, 150e3, 300e3),
                                   (400e3, 150e3, 60e3, 300e3), (400e3, 300e3, 150e3, 60e3)])
def test_stability_reports_the_worst_a3_code(tmp_path, poles):
    f28, f34, f40, f11 = poles
    found = stability(tmp_path, f28=f28, f34=f34, f40=f40, f11=f11)
    expected = [two_pole_margin(OPEN["a0"], OPEN["f1"], pole) for pole in poles]
    for code, margin in zip(("00", "01", "10", "11"), expected):
        assert found[f"pm_tia_{code}_deg"] == pytest.approx(margin, abs=0.5)
    assert found["pm_tia_deg"] == pytest.approx(min(expected), abs=0.5)


@pytest.mark.parametrize("load_pole", [150e3, 1e6])
def test_stability_finds_the_loop_that_the_gate_loads(tmp_path, load_pole):
    # the gate's capacitance behind the driving node's resistance adds a pole to the true loop,
    # which a voltage probe alone misses; both margins come from three poles
    cgate = 1 / (2 * np.pi * OPEN["zout"] * load_pole)
    found = stability(tmp_path, cgate=cgate)
    for group, name, second in [("buffer", "cm", OPEN["fcm2"]), ("buffer", "dm", OPEN["fdm2"]),
                                ("tia", "00", OPEN["f28"]), ("tia", "10", OPEN["f40"])]:
        phase_margin, gain_margin = pole_margins(OPEN["a0"], OPEN["f1"], second, load_pole)
        assert phase_margin < two_pole_margin(OPEN["a0"], OPEN["f1"], second) - 2
        assert found[f"pm_{group}_{name}_deg"] == pytest.approx(phase_margin, abs=0.5)
        assert found[f"gm_{group}_{name}_db"] == pytest.approx(gain_margin, abs=0.2)


def test_stability_prints_no_figure_when_out_is_off_the_rails(tmp_path):
    found = stability(tmp_path, outoff=-1.5)
    assert "pm_buffer_deg" not in found and "pm_tia_deg" not in found


def test_stability_prints_no_figure_when_the_buffers_do_not_follow(tmp_path):
    found = stability(tmp_path, bufoff=0.1)
    assert "pm_buffer_deg" not in found and "pm_tia_deg" not in found
    assert "pm_buffer_deg" in stability(tmp_path, bufoff=0.04)


def test_stability_prints_no_figure_when_one_loop_never_crosses_0_db(tmp_path):
    found = stability(tmp_path, g34=1e-4)
    assert "pm_tia_00_deg" in found and "pm_tia_10_deg" in found
    assert "pm_tia_01_deg" not in found
    assert "pm_buffer_deg" in found and "pm_tia_deg" not in found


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


# a dead buffer leaves its output far from its input with X, OUT and the supply current in range
DEAD_BUFFER = 0.3
FIGURE_OF = {"gain": "gain_db", "offset": "offset_v", "idd": "idd_ua", "bandwidth": "bw_min_hz",
             "cmrr": "cmrr_db"}


def guarded(bench, tmp_path, guard=None, **changes):
    if bench == "cmrr":
        changes = {"gain": 100, "cmgain": 1e-3, **changes}
    return run_bench(tmp_path, bench, "stand_in_closed.spice", {**CLOSED, **changes}, guard)


@pytest.mark.parametrize("bench", sorted(FIGURE_OF))
def test_figure_refused_when_a_buffer_is_dead(tmp_path, bench):
    figure = FIGURE_OF[bench]
    old_guard = guard_without_follow(tmp_path)
    assert figure in guarded(bench, tmp_path, old_guard, bufoff=DEAD_BUFFER)
    assert figure not in guarded(bench, tmp_path, bufoff=DEAD_BUFFER)
    assert figure not in guarded(bench, tmp_path, bufoff=-0.06)
    assert figure in guarded(bench, tmp_path, bufoff=-0.04)


@pytest.mark.parametrize("bench", ["thd", "function"])
def test_transient_data_file_refused_when_a_buffer_is_dead(tmp_path, bench):
    old, new = tmp_path / "old", tmp_path / "new"
    old.mkdir()
    new.mkdir()
    run_bench(old, bench, "stand_in_closed.spice", {**CLOSED, "bufoff": DEAD_BUFFER}, guard_without_follow(old))
    closed(bench, new, bufoff=DEAD_BUFFER)
    assert (old / f"{bench}.dat").exists()
    assert not (new / f"{bench}.dat").exists()


@pytest.mark.parametrize("gain_db", [39.2, 40.0, 40.8])
def test_cmrr_reports_the_rejection_near_the_nominal_gain(tmp_path, gain_db):
    gain = 10 ** (gain_db / 20)
    found = guarded("cmrr", tmp_path, gain=gain, cmgain=2e-3)
    assert found["differential_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert found["cmrr_db"] == pytest.approx(20 * np.log10(gain / 2e-3), abs=0.01)


@pytest.mark.parametrize("gain_db", [38.8, 41.2, 28.0])
def test_cmrr_prints_no_figure_off_the_nominal_gain(tmp_path, gain_db):
    found = guarded("cmrr", tmp_path, gain=10 ** (gain_db / 20), cmgain=2e-3)
    assert found["differential_gain_db"] == pytest.approx(gain_db, abs=0.01)
    assert "cmrr_db" not in found
