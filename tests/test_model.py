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
