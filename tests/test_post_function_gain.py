import numpy as np

from postrun import figures, run_deck, run_script, write_wrdata

STEP = 100e-6
NOMINAL_DB = {"00": 28.0, "01": 34.0, "10": 40.0, "11": 40.0}
WINDOWS = ["00:0.150:0.200", "01:0.350:0.400", "10:0.550:0.600", "11:0.750:0.800"]
EDGES = [0.3, 0.5, 0.7]


def run(folder, *options):
    return run_script("function_gain.py", folder, *options)


def window_options(windows=WINDOWS):
    options = ["--file", "function.dat"]
    for window in windows:
        options += ["--window", window]
    return options


def synthesise(folder, gains, samples=8501):
    time = np.arange(samples) * STEP
    signal = 2e-4 + 1e-3 * np.sin(2 * np.pi * 100 * time)
    gain = np.select([time < edge for edge in EDGES], gains[:3], gains[3])
    response = 5e-3 + gain * signal
    write_wrdata(folder / "function.dat", time, signal, response)
    return time, signal, response


def gains_from_errors(errors_db):
    return [10 ** ((NOMINAL_DB[code] + error) / 20) for code, error in zip(NOMINAL_DB, errors_db)]


def test_known_gains(tmp_path):
    synthesise(tmp_path, [25.12, 50.1, 100.0, 100.0])
    result = figures(run(tmp_path, *window_options()))

    expected = {"00": 25.12, "01": 50.1, "10": 100.0, "11": 100.0}
    for code, gain in expected.items():
        assert abs(result[f"gain_{code}_db"] - 20 * np.log10(gain)) < 0.01
    assert abs(result["gain_error_db"] - abs(20 * np.log10(50.1) - 34)) < 0.01


def test_worst_error_in_either_order(tmp_path):
    for errors_db in ([0.30, -0.10, 0.05, -0.02], [0.02, -0.05, 0.10, -0.30]):
        synthesise(tmp_path, gains_from_errors(errors_db))
        result = figures(run(tmp_path, *window_options()))
        assert abs(result["gain_error_db"] - 0.30) < 1e-4, errors_db


def test_inverted_output_fails(tmp_path):
    synthesise(tmp_path, [25.12, -50.1, 100.0, 100.0])
    result = run(tmp_path, *window_options())
    assert result.returncode != 0
    assert "01" in result.stderr
    assert result.stdout == ""


def test_dead_output_fails(tmp_path):
    synthesise(tmp_path, [25.12, 50.1, 100.0, 0.0])
    result = run(tmp_path, *window_options())
    assert result.returncode != 0
    assert "11" in result.stderr


def test_real_ngspice_file(tmp_path):
    deck = """\
* function gain post-processing check
bin in 0 v = 1m*sin(2*pi*100*time)
bout out 0 v = (time < 0.3 ? 25.12 : (time < 0.5 ? 50.1 : 100)) * v(in)
rin in 0 1k
rout out 0 1k
.control
set num_threads=1
tran 100u 0.8 0 100u
linearize
wrdata function.dat v(in) v(out)
.endc
.end
"""
    rows = run_deck(tmp_path, "function", deck)
    assert len(rows[0].split()) == 4

    result = figures(run(tmp_path, *window_options()))
    assert abs(result["gain_00_db"] - 20 * np.log10(25.12)) < 0.01
    assert abs(result["gain_01_db"] - 20 * np.log10(50.1)) < 0.01
    assert abs(result["gain_10_db"] - 40) < 0.01
    assert abs(result["gain_11_db"] - 40) < 0.01


def test_bad_window_lists(tmp_path):
    synthesise(tmp_path, [25.12, 50.1, 100.0, 100.0])
    bad = {
        "no window": [],
        "unknown code": ["00:0.150:0.200", "02:0.350:0.400"],
        "repeated code": ["00:0.150:0.200", "00:0.350:0.400"],
        "reversed times": ["00:0.200:0.150"],
        "malformed": ["00:0.150"],
        "outside data": ["11:0.800:0.900"],
        "too few samples": ["00:0.150:0.159"],
    }
    for name, windows in bad.items():
        result = run(tmp_path, *window_options(windows))
        assert result.returncode != 0, name
        assert result.stderr, name
        assert result.stdout == "", name


def test_missing_file(tmp_path):
    result = run(tmp_path, *window_options())
    assert result.returncode != 0
    assert "function.dat" in result.stderr


def test_garbled_files(tmp_path):
    synthesise(tmp_path, [25.12, 50.1, 100.0, 100.0])
    good = (tmp_path / "function.dat").read_text().splitlines(keepends=True)
    single_vector = [" ".join(line.split()[:2]) + "\n" for line in good]
    single_scale = [" ".join(line.split()[:3]) + "\n" for line in good]

    garbled = {
        "text": good[:4000] + ["Warning: timestep too small\n"] + good[4000:],
        "short row": good[:4000] + [" 4.00000000e-01  1.0e-03 \n"] + good[4001:],
        "one vector": single_vector,
        "single scale": single_scale,
        "infinite": good[:4000] + [" 4.00000000e-01  0.0 4.00000000e-01  inf\n"] + good[4001:],
    }
    for name, lines in garbled.items():
        (tmp_path / "function.dat").write_text("".join(lines))
        result = run(tmp_path, *window_options())
        assert result.returncode != 0, name
        assert result.stderr, name
        assert result.stdout == "", name


def test_non_uniform_step(tmp_path):
    time, signal, response = synthesise(tmp_path, [25.12, 50.1, 100.0, 100.0])
    time = time.copy()
    time[5000:] += STEP / 3
    write_wrdata(tmp_path / "function.dat", time, signal, response)
    assert run(tmp_path, *window_options()).returncode != 0
