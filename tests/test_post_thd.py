import numpy as np

from postrun import figures, run_deck, run_script, write_wrdata

STEP = 25e-6


def run(folder, *options):
    return run_script("thd.py", folder, *options)


def measure(folder, time, signal, *extra):
    write_wrdata(folder / "thd.dat", time, signal)
    options = ["--file", "thd.dat", "--f0", "40", "--cycles", "4", "--harmonics", "10", *extra]
    return run(folder, *options)


def tone(time, amplitude=0.5, second=0.0, third=0.0, offset=0.0):
    phase = 2 * np.pi * 40 * time
    return offset + amplitude * (
        np.sin(phase) + second * np.sin(2 * phase + 0.3) + third * np.sin(3 * phase - 1.1))


def test_known_distortion(tmp_path):
    time = np.arange(6000) * STEP
    result = figures(measure(tmp_path, time, tone(time, second=0.01, third=0.005, offset=0.9)))
    assert abs(result["thd_pct"] - 100 * np.hypot(0.01, 0.005)) < 1e-3
    assert abs(result["fundamental_v"] - 0.5) < 1e-6


def test_pure_sine(tmp_path):
    time = np.arange(6000) * STEP
    result = figures(measure(tmp_path, time, tone(time)))
    assert result["thd_pct"] < 1e-4
    assert abs(result["fundamental_v"] - 0.5) < 1e-6


def test_only_last_cycles_count(tmp_path):
    time = np.arange(6000) * STEP
    signal = tone(time)
    signal[:1500] += 0.2 * np.sin(2 * np.pi * 80 * time[:1500])
    assert figures(measure(tmp_path, time, signal))["thd_pct"] < 1e-4


def test_real_ngspice_file(tmp_path):
    deck = """\
* thd post-processing check
bsig sig 0 v = 0.5*(sin(2*pi*40*time) + 0.01*sin(4*pi*40*time) + 0.005*sin(6*pi*40*time))
rsig sig 0 1k
.control
set num_threads=1
tran 25u 0.125 0 25u
linearize
wrdata thd.dat v(sig)
.endc
.end
"""
    rows = run_deck(tmp_path, "thd", deck)
    assert len(rows[0].split()) == 2

    result = figures(run(tmp_path, "--file", "thd.dat", "--f0", "40", "--cycles", "4", "--harmonics", "10"))
    assert abs(result["thd_pct"] - 1.118) < 1e-3
    assert abs(result["fundamental_v"] - 0.5) < 1e-3


def test_missing_file(tmp_path):
    result = run(tmp_path, "--file", "thd.dat", "--f0", "40", "--cycles", "4", "--harmonics", "10")
    assert result.returncode != 0
    assert "thd.dat" in result.stderr
    assert result.stdout == ""


def test_garbled_files(tmp_path):
    time = np.arange(6000) * STEP
    write_wrdata(tmp_path / "thd.dat", time, tone(time))
    good = (tmp_path / "thd.dat").read_text().splitlines(keepends=True)
    options = ["--file", "thd.dat", "--f0", "40", "--cycles", "4", "--harmonics", "10"]

    garbled = {
        "text": good[:3000] + ["Note: interrupted\n"] + good[3000:],
        "short row": good[:3000] + [" 7.50000000e-02 \n"] + good[3001:],
        "wide row": [line.rstrip("\n") + " 1.0\n" for line in good],
        "nan": good[:3000] + [" 7.50000000e-02  nan \n"] + good[3001:],
        "second plot": good[:3000] + ["\n"] + good[3000:],
        "empty": [],
    }
    for name, lines in garbled.items():
        (tmp_path / "thd.dat").write_text("".join(lines))
        result = run(tmp_path, *options)
        assert result.returncode != 0, name
        assert result.stderr, name
        assert result.stdout == "", name


def test_step_must_divide_period(tmp_path):
    time = np.arange(6000) * 30e-6
    assert measure(tmp_path, time, tone(time)).returncode != 0


def test_non_uniform_step(tmp_path):
    time = np.arange(6000) * STEP
    time[4000:] += STEP / 2
    assert measure(tmp_path, time, tone(time)).returncode != 0


def test_too_few_samples(tmp_path):
    time = np.arange(3999) * STEP
    assert measure(tmp_path, time, tone(time)).returncode != 0


def test_dead_signal(tmp_path):
    time = np.arange(6000) * STEP
    assert measure(tmp_path, time, np.full_like(time, 0.9)).returncode != 0
