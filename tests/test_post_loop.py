import numpy as np
import pytest

from postrun import figures, run_script, write_wrdata

FREQUENCY = np.logspace(1, 8, 351)


def run(folder, *groups):
    options = ["--dir", str(folder)]
    for group in groups:
        options += ["--group", *group]
    return run_script("loop.py", folder, *options)


def poles(gain, *frequencies):
    return gain / np.prod([1 + 1j * FREQUENCY / pole for pole in frequencies], axis=0)


def injections(loop, load):
    """Voltage and current return ratios of a loop broken where source over load impedance is load."""
    return loop * (1 + load) + load, loop * (1 + 1 / load) + 1 / load


def write(folder, name, loop, load=None):
    load = 1j * FREQUENCY / 300e3 if load is None else load
    voltage, current = injections(loop, load)
    write_wrdata(folder / f"loop_{name}.dat", FREQUENCY,
                 voltage.real, voltage.imag, current.real, current.imag)


def three_equal_poles(gain, pole):
    # each pole turns -60 deg where f = sqrt(3) pole, so |loop| is gain/8 there;
    # |loop| = 1 where 1 + (f/pole)^2 = gain^(2/3)
    unity = pole * np.sqrt(gain ** (2 / 3) - 1)
    phase_margin = 180 - 3 * np.degrees(np.arctan(unity / pole))
    gain_margin = 20 * np.log10(8 / gain)
    return unity, phase_margin, gain_margin


def test_three_equal_poles(tmp_path):
    write(tmp_path, "tia_10", poles(4, 10e3, 10e3, 10e3))
    result = figures(run(tmp_path, ["tia", "10"]))

    unity, phase_margin, gain_margin = three_equal_poles(4, 10e3)
    assert phase_margin == pytest.approx(27.14, abs=0.01)
    assert gain_margin == pytest.approx(6.02, abs=0.01)
    assert result["ugf_tia_10_hz"] == pytest.approx(unity, rel=2e-3)
    assert result["pm_tia_10_deg"] == pytest.approx(phase_margin, abs=0.05)
    assert result["gm_tia_10_db"] == pytest.approx(gain_margin, abs=0.02)
    assert result["pm_tia_deg"] == result["pm_tia_10_deg"]
    assert result["gm_tia_db"] == result["gm_tia_10_db"]


def test_integrator_and_one_pole(tmp_path):
    # loop = fu/(j f (1 + j f/fu)): |loop| = 1 where x^2 (1 + x^2) = 1 for x = f/fu,
    # and the phase never reaches -180 deg, so there is no gain margin
    unity = 50e3
    write(tmp_path, "buffer_cm", unity / (1j * FREQUENCY) / (1 + 1j * FREQUENCY / unity))
    result = run(tmp_path, ["buffer", "cm"])
    found = figures(result)

    x = np.sqrt((np.sqrt(5) - 1) / 2)
    assert found["ugf_buffer_cm_hz"] == pytest.approx(unity * x, rel=2e-3)
    assert found["pm_buffer_cm_deg"] == pytest.approx(90 - np.degrees(np.arctan(x)), abs=0.05)
    assert found["pm_buffer_cm_deg"] == pytest.approx(51.83, abs=0.05)
    assert "gm_buffer_cm_db" not in found and "gm_buffer_db" not in found
    assert "-180 deg" in result.stderr


def test_load_of_either_size_gives_the_same_loop(tmp_path):
    loop = poles(4, 10e3, 10e3, 10e3)
    write(tmp_path, "tia_00", loop, load=np.full(FREQUENCY.shape, 1e-6))
    write(tmp_path, "tia_01", loop, load=np.full(FREQUENCY.shape, 1e6))
    write(tmp_path, "tia_10", loop, load=1j * FREQUENCY / 20e3)
    result = figures(run(tmp_path, ["tia", "00", "01", "10"]))

    _, phase_margin, gain_margin = three_equal_poles(4, 10e3)
    for code in ("00", "01", "10"):
        assert result[f"pm_tia_{code}_deg"] == pytest.approx(phase_margin, abs=0.05)
        assert result[f"gm_tia_{code}_db"] == pytest.approx(gain_margin, abs=0.02)


def test_inverted_loop_has_a_negative_margin(tmp_path):
    write(tmp_path, "tia_10", -poles(4, 10e3, 10e3, 10e3))
    result = figures(run(tmp_path, ["tia", "10"]))
    _, phase_margin, _ = three_equal_poles(4, 10e3)
    assert result["pm_tia_10_deg"] == pytest.approx(phase_margin - 180, abs=0.05)
    assert result["gm_tia_10_db"] == pytest.approx(-20 * np.log10(4), abs=0.05)


def peaked(gain, pole, resonance, quality):
    ratio = FREQUENCY / resonance
    return poles(gain, pole) / (1 - ratio ** 2 + 1j * ratio / quality)


def test_second_crossing_gives_no_phase_margin(tmp_path):
    # 1 kHz crossover, then a peak of Q = 10 at 5 kHz lifts the loop back to about 2
    loop = peaked(1e4, 0.1, 5e3, 10)
    assert np.max(np.abs(loop[FREQUENCY > 2e3])) > 1.5
    write(tmp_path, "buffer_cm", loop)
    write(tmp_path, "buffer_dm", poles(4, 10e3, 10e3, 10e3))
    result = run(tmp_path, ["buffer", "cm", "dm"])
    found = figures(result)

    assert "crosses 0 dB 3 times" in result.stderr
    assert "pm_buffer_cm_deg" not in found and "ugf_buffer_cm_hz" not in found
    assert "pm_buffer_deg" not in found
    assert "pm_buffer_dm_deg" in found
    # the phase passes -180 deg at the peak, where the loop is about 2
    assert found["gm_buffer_cm_db"] < -5


def test_loop_below_0_db_gives_no_phase_margin(tmp_path):
    write(tmp_path, "tia_10", poles(0.5, 10e3, 10e3, 10e3))
    result = run(tmp_path, ["tia", "10"])
    found = figures(result)
    assert "not above 0 dB" in result.stderr
    assert "pm_tia_10_deg" not in found and "pm_tia_deg" not in found
    assert found["gm_tia_10_db"] == pytest.approx(20 * np.log10(16), abs=0.02)


@pytest.mark.parametrize("order", [("cm", "dm"), ("dm", "cm")])
def test_worst_of_each_figure_in_either_order(tmp_path, order):
    # cm has the worse phase margin, dm the worse gain margin (a peak of 0.8 at 100 kHz)
    write(tmp_path, "buffer_cm", poles(4, 10e3, 10e3, 10e3))
    write(tmp_path, "buffer_dm", peaked(1e5, 0.1, 100e3, 8))
    result = figures(run(tmp_path, ["buffer", *order]))

    assert result["pm_buffer_cm_deg"] < result["pm_buffer_dm_deg"]
    assert result["gm_buffer_dm_db"] < result["gm_buffer_cm_db"]
    assert result["pm_buffer_deg"] == result["pm_buffer_cm_deg"]
    assert result["gm_buffer_db"] == result["gm_buffer_dm_db"]


@pytest.mark.parametrize("order", [("00", "01"), ("01", "00")])
def test_worst_phase_margin_in_either_order(tmp_path, order):
    write(tmp_path, "tia_00", poles(4, 10e3, 10e3, 10e3))
    write(tmp_path, "tia_01", poles(3, 10e3, 10e3, 10e3))
    result = figures(run(tmp_path, ["tia", *order]))

    _, worse, _ = three_equal_poles(4, 10e3)
    _, better, _ = three_equal_poles(3, 10e3)
    assert result["pm_tia_00_deg"] == pytest.approx(worse, abs=0.05)
    assert result["pm_tia_01_deg"] == pytest.approx(better, abs=0.05)
    assert result["pm_tia_deg"] == pytest.approx(worse, abs=0.05)
    assert result["gm_tia_db"] == pytest.approx(20 * np.log10(2), abs=0.02)


def test_missing_loop_fails_and_leaves_its_group_without_a_figure(tmp_path):
    write(tmp_path, "buffer_cm", poles(4, 10e3, 10e3, 10e3))
    write(tmp_path, "tia_00", poles(4, 10e3, 10e3, 10e3))
    result = run(tmp_path, ["buffer", "cm", "dm"], ["tia", "00"])

    assert result.returncode != 0
    assert "loop_buffer_dm.dat" in result.stderr
    assert "pm_buffer_deg" not in result.stdout and "gm_buffer_db" not in result.stdout
    assert "pm_tia_deg" in result.stdout


def test_garbled_files(tmp_path):
    write(tmp_path, "tia_10", poles(4, 10e3, 10e3, 10e3))
    good = (tmp_path / "loop_tia_10.dat").read_text().splitlines(keepends=True)
    decreasing = [good[0], *good[2:3], good[1], *good[3:]]

    garbled = {
        "text": good[:100] + ["Error: no such vector ti_re\n"] + good[100:],
        "short row": good[:100] + [" 1.0e+03  2.0e+00 \n"] + good[101:],
        "complex vectors": [" ".join(line.split()[:3]) + "\n" for line in good],
        "nan": good[:100] + [line.replace(line.split()[1], "nan", 1) for line in good[100:101]] + good[101:],
        "second plot": good[:100] + ["\n"] + good[100:],
        "frequency not increasing": decreasing,
        "too few points": good[:5],
        "empty": [],
    }
    for name, lines in garbled.items():
        (tmp_path / "loop_tia_10.dat").write_text("".join(lines))
        result = run(tmp_path, ["tia", "10"])
        assert result.returncode != 0, name
        assert result.stderr, name
        assert "pm_tia" not in result.stdout and "gm_tia" not in result.stdout, name


def test_bad_groups_are_refused(tmp_path):
    write(tmp_path, "tia_10", poles(4, 10e3, 10e3, 10e3))
    for group in (["tia"], ["tia", "1 0"], ["Tia", "10"]):
        result = run(tmp_path, group)
        assert result.returncode != 0, group
        assert result.stdout == "", group
