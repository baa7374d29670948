import math
import numpy as np
import pytest

from model import bench, ecg
from model import ingmir_model as model

WIDE = 1e15


def ideal(**changes):
    values = dict(temperature=27.0, r1=42e3, r2=2.12e6, copy1=1.0, copy2=1.0, turn_round=1.0,
                  buffer1=model.Loop(1e9, WIDE), buffer2=model.Loop(1e9, WIDE), a3=model.Loop(1e9, WIDE))
    values.update(changes)
    return model.Parameters(**values)


@pytest.mark.parametrize("first, second", [(1000.0, 1100.0), (1100.0, 1000.0), (300 - 400j, 350 - 380j),
                                           (350 - 380j, 300 - 400j)])
def test_gain_mismatch_rejection_in_both_orders(first, second):
    expected = abs((first + second + 2 * first * second) / (2 * (first - second)))
    p = ideal(buffer1=model.Loop(1, 1), buffer2=model.Loop(1, 1))
    p.buffer1 = lambda frequency: first
    p.buffer2 = lambda frequency: second
    assert model.cmrr_db(p) == pytest.approx(20 * math.log10(expected), abs=1e-9)


def test_gain_mismatch_rejection_known_value():
    # 1000 against 1100: (2100 + 2.2e6) / 200
    assert abs(model.mismatch_rejection(1000.0, 1100.0)) == pytest.approx(11010.5, rel=1e-12)


@pytest.mark.parametrize("first, second, decibels", [(1000.0, 1100.0, 100.6638), (1100.0, 1000.0, 74.3914)])
def test_gain_mismatch_against_a_fixed_buffer_rejection(first, second, decibels):
    # 1000/1001 - 1100/1101 = -100/1102101, against +1e-4 of the buffers' own rejection:
    # 9.2642e-6 left when A1 < A2, 1.90736e-4 when A1 > A2
    p = ideal(common1=model.Loop(first, WIDE), common2=model.Loop(second, WIDE), buffer_rejection=1e-4)
    mismatch = model.common_mode_errors(p)["gain_mismatch"]
    assert mismatch.real == pytest.approx(-100 / 1102101 if first < second else 100 / 1102101, rel=1e-6)
    assert model.cmrr_db(p) == pytest.approx(decibels, abs=1e-3)


def test_gain_mismatch_takes_unloaded_gains_over_the_loaded_one():
    # loaded 100 in both buffers, unloaded 1e4 and 2e4: (1e4/10001 - 2e4/20001) * 101/100
    p = ideal(buffer1=model.Loop(100.0, WIDE), buffer2=model.Loop(100.0, WIDE),
              common1=model.Loop(1e4, WIDE), common2=model.Loop(2e4, WIDE))
    mismatch = model.common_mode_errors(p)["gain_mismatch"]
    assert mismatch.real == pytest.approx(-5.0492426e-5, rel=1e-6)
    assert abs(mismatch.imag) < 1e-12
    assert model.cmrr_db(p) == pytest.approx(85.9355, abs=1e-3)


def test_gain_mismatch_rejection_high_gain_limit():
    # A1 A2 / (A1 - A2) for A1 = 1e6 and A2 = 1.01e6
    assert model.mismatch_rejection(1e6, 1.01e6) == pytest.approx(-1.01e8, rel=1e-5)
    p = ideal(buffer1=model.Loop(1e6, WIDE), buffer2=model.Loop(1.01e6, WIDE))
    assert model.cmrr_db(p) == pytest.approx(20 * math.log10(1.01e8), abs=1e-3)


@pytest.mark.parametrize("model_error, transistor_error, fraction", [
    (1e-5, 1.2e-5, 0.0126191), (1.2e-5, 1e-5, 0.0126191), (1e-5, -1.2e-5, 0.1388106), (1e-5j, 1.2e-5, 0.0985587)])
def test_agreement_in_units_of_the_limit(model_error, transistor_error, fraction):
    # the error at 76 dB is 1.58489e-4
    assert model.agreement(model_error, transistor_error) == pytest.approx(fraction, rel=1e-5)


@pytest.mark.parametrize("segments, decibels", [(1, 28.0413), (2, 34.0619), (4, 40.0825)])
def test_gain_of_each_code(segments, decibels):
    p = ideal(r2=segments * 530e3)
    assert 20 * math.log10(abs(model.gain(p, electrodes=False))) == pytest.approx(decibels, abs=1e-3)


def test_gain_follows_copy_and_turn_round_ratios():
    base = abs(model.gain(ideal(), electrodes=False))
    assert abs(model.gain(ideal(copy2=2.0), electrodes=False)) / base == pytest.approx(1.5, rel=1e-6)
    assert abs(model.gain(ideal(turn_round=0.5), electrodes=False)) / base == pytest.approx(0.75, rel=1e-6)


def test_buffer_loop_into_r1_costs_gain():
    # a loop gain of 99 leaves 0.99 of the input on R1
    p = ideal(buffer1=model.Loop(99.0, WIDE), buffer2=model.Loop(99.0, WIDE))
    assert abs(model.gain(p, electrodes=False)) / abs(model.gain(ideal(), electrodes=False)) == pytest.approx(0.99, rel=1e-6)


def test_loop_from_two_points():
    loop = model.Loop(180.0, 8000.0)
    fitted = model.Loop.from_points(loop(0.1), loop(1000.0), 1000.0)
    assert fitted.dc_gain == pytest.approx(180.0, rel=1e-5)
    assert fitted.bandwidth == pytest.approx(8000.0, rel=1e-5)


def test_loop_that_rises_fails():
    with pytest.raises(ValueError):
        model.Loop.from_points(10.0, 20.0, 1000.0)


def test_noise_of_a_known_resistor():
    # 4kT R1 over 0.5 to 150 Hz at 27 C: 42 kohm gives 0.3226 uVrms; R2 made negligible
    p = ideal(r2=1e30)
    assert model.noise_uv(p) == pytest.approx(0.32256, rel=2e-3)


def test_r2_noise_is_referred_through_the_core():
    # 4kT R1^2 / (4 R2) with k = 1
    p = ideal()
    thermal = 4 * model.BOLTZMANN * 300.15
    assert model.resistor_noise(p)["r2"].white == pytest.approx(thermal * 42e3 ** 2 / (4 * 2.12e6), rel=1e-9)


def test_noise_fit_recovers_white_and_flicker():
    frequency = np.geomspace(0.5, 150, 25)
    fitted = model.fit_noise(frequency, np.full(frequency.size, 1e-16), 1e-14 / frequency)
    assert fitted.white == pytest.approx(1e-16, rel=1e-9)
    assert fitted.flicker == pytest.approx(1e-14, rel=1e-9)
    assert fitted.power() == pytest.approx(1e-16 * 149.5 + 1e-14 * math.log(300), rel=1e-9)


def test_noise_fit_refuses_garbled_spectra():
    with pytest.raises(ValueError):
        model.fit_noise([1.0, 10.0], [1e-16, -1e-16], [0.0, 0.0])
    with pytest.raises(ValueError):
        model.fit_noise([1.0, 10.0], [1e-16], [0.0, 0.0])


def test_residue_of_a_known_cmrr():
    # 80 dB of rejection against 100 mVpp of mains leaves 5 uV peak at the input
    p = ideal(buffer_rejection=1e-4)
    time, trace = ecg.synthesise(duration=2.0)
    result = model.record(p, trace, 1000.0)
    assert result["residue_uv"] == pytest.approx(5 / math.sqrt(2), rel=1e-3)
    assert np.max(np.abs(result["residue"])) == pytest.approx(5e-6, rel=1e-3)


def test_residue_follows_the_sign_of_the_error():
    time, trace = ecg.synthesise(duration=1.0)
    positive = model.record(ideal(buffer_rejection=1e-4), trace, 1000.0)["residue"]
    negative = model.record(ideal(buffer_rejection=-1e-4), trace, 1000.0)["residue"]
    assert np.allclose(positive, -negative)


def test_electrode_term_from_the_input_capacitance():
    # 1 pF on each pin behind 51 kohm || 47 nF against 1 kohm
    admittance = 2j * math.pi * 50 * 1e-12
    p = ideal(admittance_inp=admittance, admittance_inn=admittance)
    expected = abs(admittance * (model.lead_impedance(50.0) - model.BALANCED_LEAD))
    assert abs(model.common_mode_errors(p)["electrode"]) == pytest.approx(expected, rel=1e-3)
    assert model.cmrr_db(p) == pytest.approx(-20 * math.log10(expected), abs=0.01)


def test_ecg_beats_at_the_heart_rate():
    time, trace = ecg.synthesise(duration=5.0, heart_rate=60.0)
    peaks = [k for k in range(1, trace.size - 1) if trace[k] > trace[k - 1] and trace[k] >= trace[k + 1]
             and trace[k] > 0.6 * trace.max()]
    assert np.allclose(np.diff(time[peaks]), 1.0, atol=2e-3)
    assert trace.max() - trace.min() == pytest.approx(2e-3, rel=1e-9)


def test_printed_values_parse_as_complex():
    values = bench.parse_values("differential_out1 = 4.97e-01,-2.8e-03\nsettled = 1\nnoise = text\n")
    assert values["differential_out1"] == complex(0.497, -0.0028)
    assert values["settled"] == 1
    assert "noise" not in values


def test_missing_or_garbled_value_fails():
    values = bench.parse_values("resistor_r1 = 4.2e+04,0\nresistor_r2 = nan\n")
    with pytest.raises(bench.BenchError):
        bench.need(values, "resistor_r1", "loop_a1_low")
    with pytest.raises(bench.BenchError):
        bench.need(values, "resistor_r2")
    with pytest.raises(bench.BenchError):
        bench.settled(bench.parse_values("settled = 0\n"), "settled")


def noise_raw():
    """an ngspice ascii raw noise plot of one core device and one bench resistor, gain 100

    The device has 2e-10 V^2/Hz of white and 1.4e-9/f of flicker noise at the output, the
    resistor 9e-10 V^2/Hz of white noise.
    """
    names = ["frequency", "inoise_spectrum", "onoise_spectrum",
             "onoise.m.xdut.xtop.xcore.x1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xdut.xtop.xcore.x1.msky130_fd_pr__nfet_01v8.1overf",
             "onoise.m.xdut.xtop.xcore.x1.msky130_fd_pr__nfet_01v8.id",
             "onoise_rload", "onoise_rload_thermal"]
    lines = ["Title: * noise case", "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    lines.append("Values:")
    for point, frequency in enumerate((1.0, 10.0, 100.0)):
        white, flicker, load = 2e-10, 1.4e-9 / frequency, 9e-10
        total = white + flicker + load
        values = [frequency, math.sqrt(total) / 100, math.sqrt(total), math.sqrt(white + flicker),
                  math.sqrt(flicker), math.sqrt(white), math.sqrt(load), math.sqrt(load)]
        lines.append(f" {point}\t{values[0]:.9e}")
        lines += [f"\t{value:.9e}" for value in values[1:]]
    return "\n".join(lines) + "\n"


def test_noise_blocks_from_a_raw_file():
    blocks = bench.noise_blocks(bench.parse_raw(noise_raw()), band=(1.0, 100.0))
    assert blocks["core"].white == pytest.approx(2e-14, rel=1e-6)
    assert blocks["core"].flicker == pytest.approx(1.4e-13, rel=1e-6)
    assert blocks["bench"].white == pytest.approx(9e-14, rel=1e-6)
    assert blocks["bench"].flicker == pytest.approx(0.0, abs=1e-22)


def test_truncated_raw_file_fails():
    text = noise_raw()
    with pytest.raises(bench.BenchError):
        bench.parse_raw(text[: len(text) // 2])
    with pytest.raises(bench.BenchError):
        bench.parse_raw(text.replace("No. Points:", "Points:"))


def test_contributions_that_do_not_add_up_fail():
    vectors = bench.parse_raw(noise_raw())
    vectors["onoise_rload"] = vectors["onoise_rload"] * 2
    with pytest.raises(bench.BenchError):
        bench.noise_blocks(vectors, band=(1.0, 100.0))


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"]:
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


def printed(values):
    return "".join(f"{name} = {complex(value).real:.12e},{complex(value).imag:.12e}\n" for name, value in values.items())


def sample_log(**changes):
    """a sample deck's log with copy ratios 1.02 and 0.98, turn-round 1.01, A3 at -2.1 Mohm from X,
    a common-mode difference of 10 uV at the buffer outputs and 1.2e-5 of common-mode error on
    the transistors"""
    r1, current = 42e3, 1 / 42e3
    into_x, turn_round = -2.1e6, 1.01
    into_mirror = -into_x * turn_round
    copy1, copy2 = 1.02 * current, -0.98 * current
    loaded, unloaded = model.Loop(1e6, 1e12), model.Loop(8e5, 1e12)
    out = into_x * copy2 + into_mirror * copy1
    values = {
        "amplifier_out": out, "amplifier_source": 1.0, "differential_out1": 0.5, "differential_out2": -0.5,
        "differential_copy1": copy1, "differential_copy2": copy2, "resistor_r1": r1,
        "amplifier_common_out": 1.2e-5 * out, "common_out1": 1 + 1e-5, "common_out2": 1.0,
        "common_inp": 1.0, "common_inn": 1.0, "common_current_inp": 0.0, "common_current_inn": 0.0,
        "common_copy1": 1.02 * 1e-5 / r1, "common_copy2": -0.98 * 1e-5 / r1,
        "loop_a1_low": loaded(0.1), "loop_a1_mid": loaded(50.0), "loop_a2_low": loaded(0.1),
        "loop_a2_mid": loaded(50.0), "loop_frequency_mid": 50.0,
        "common_a1_low": unloaded(0.1), "common_a1_mid": unloaded(50.0), "common_a2_low": unloaded(0.1),
        "common_a2_mid": unloaded(50.0),
        "injection_out": into_x * 2e-9 + into_mirror * (1e-9 + 1e-6), "injection_copy1": 1e-9,
        "injection_copy2": 2e-9, "injection_current": 1e-6,
    }
    values.update(changes)
    return "settled = 1\n" + printed(values)


def test_sample_parameters_from_a_known_log():
    p, into_x = bench.sample_parameters(bench.parse_values(sample_log()), {}, 27.0)
    assert p.copy1 == pytest.approx(1.02, rel=1e-9)
    assert p.copy2 == pytest.approx(0.98, rel=1e-9)
    assert p.turn_round == pytest.approx(1.01, rel=1e-9)
    assert into_x == pytest.approx(-2.1e6, rel=1e-9)
    assert p.common1.dc_gain == pytest.approx(8e5, rel=1e-6)


def test_sample_figures_against_the_transistors():
    values = bench.parse_values(sample_log())
    p, _ = bench.sample_parameters(values, {}, 27.0)
    time, trace = ecg.synthesise(duration=2.0)
    result = bench.sample_figures(p, values, model.disturbance(p, trace, 1000.0))
    assert result["model_cmrr_db"] == pytest.approx(100.0, abs=1e-4)
    assert result["transistor_cmrr_db"] == pytest.approx(98.4164, abs=1e-4)
    assert result["cmrr_error_fraction"] == pytest.approx(0.0126191, rel=1e-4)
    assert result["ecg_residue_nv"] == pytest.approx(353.553, rel=1e-4)


def test_sample_with_the_transistor_error_turned_round():
    values = bench.parse_values(sample_log())
    values["amplifier_common_out"] = -values["amplifier_common_out"]
    p, _ = bench.sample_parameters(values, {}, 27.0)
    time, trace = ecg.synthesise(duration=1.0)
    result = bench.sample_figures(p, values, model.disturbance(p, trace, 1000.0))
    assert result["cmrr_error_fraction"] == pytest.approx(0.1388106, rel=1e-4)


def test_a3_transimpedances_need_an_injection_that_separates_them():
    with pytest.raises(bench.BenchError):
        bench.a3_transimpedances(-4.2, 2e-6, -2e-6, -4.2, 2e-6, -2e-6, 0.0)


@pytest.mark.parametrize("name", ["injection_current", "common_a2_mid", "amplifier_common_out", "resistor_r1"])
def test_sample_log_missing_a_value_fails(name):
    text = "".join(line + "\n" for line in sample_log().splitlines() if not line.startswith(name + " "))
    values = bench.parse_values(text)
    with pytest.raises(bench.BenchError):
        p, _ = bench.sample_parameters(values, {}, 27.0)
        bench.sample_figures(p, values, {"residue_uv": 0.0, "snr_db": 0.0})


def test_sample_off_the_guard_fails():
    with pytest.raises(bench.BenchError):
        bench.sample_parameters(bench.parse_values(sample_log().replace("settled = 1", "settled = 0")), {}, 27.0)


@pytest.mark.parametrize("seed, called", [("", "nominal"), ("7", "sample")])
def test_seed_picks_the_decks(monkeypatch, tmp_path, seed, called):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    calls = []
    monkeypatch.setattr(bench, "nominal", lambda *args: calls.append("nominal") or {"x": 1.0})
    monkeypatch.setattr(bench, "sample", lambda *args: calls.append("sample") or {"x": 1.0})
    assert bench.main([]) == 0
    assert calls == [called]


@pytest.mark.parametrize("seed", [None, "x1"])
def test_missing_or_garbled_seed_fails(monkeypatch, tmp_path, seed):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if seed is None:
        monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert bench.main([]) == 1


def test_common_mode_error_ignores_the_r1_copy():
    # the kit copy of R1 draws its own mismatch: 1 % off moves both copy ratios, not the error
    values = bench.parse_values(sample_log())
    shifted = bench.parse_values(sample_log(resistor_r1=42e3 * 1.01))
    p, _ = bench.sample_parameters(values, {}, 27.0)
    q, _ = bench.sample_parameters(shifted, {}, 27.0)
    assert q.copy1 == pytest.approx(1.02 * 1.01, rel=1e-9)
    assert model.common_mode_error(q) == pytest.approx(model.common_mode_error(p), rel=1e-9)
