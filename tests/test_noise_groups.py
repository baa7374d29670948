import sys

import numpy as np
import pytest

from postrun import ROOT

sys.path.insert(0, str(ROOT / "analysis"))
import noise_groups  # noqa: E402


def spectra(pair, load):
    """two device densities at the output behind a gain of 100, flat over the band"""
    frequency = np.linspace(0.5, 150.0, 300)
    gain = 100.0
    pair_out = np.full_like(frequency, pair * gain)
    load_out = np.full_like(frequency, load * gain)
    output = np.sqrt(pair_out ** 2 + load_out ** 2)
    return {
        "frequency": frequency,
        "onoise_spectrum": output,
        "inoise_spectrum": output / gain,
        "onoise.xdut.xcore.xa1.xmn5a": pair_out,
        "onoise.xdut.xcore.xa2.xmp8b": load_out,
    }


@pytest.mark.parametrize("pair, load", [(2e-7, 1e-7), (1e-7, 2e-7)])
def test_each_device_lands_in_its_group_referred_to_the_input(pair, load):
    powers, total = noise_groups.group_powers(spectra(pair, load))
    assert powers["input pairs, lower"] == pytest.approx(pair ** 2 * 149.5, rel=1e-6)
    assert powers["loads, lower"] == pytest.approx(load ** 2 * 149.5, rel=1e-6)
    assert total == pytest.approx((pair ** 2 + load ** 2) * 149.5, rel=1e-6)


def test_a_raw_file_without_devices_or_spectra_fails():
    vectors = spectra(1e-7, 1e-7)
    del vectors["onoise.xdut.xcore.xa1.xmn5a"], vectors["onoise.xdut.xcore.xa2.xmp8b"]
    with pytest.raises(noise_groups.NoiseGroupError):
        noise_groups.group_powers(vectors)
    with pytest.raises(noise_groups.NoiseGroupError):
        noise_groups.group_powers({"frequency": np.array([1.0, 2.0])})


def test_contributions_that_do_not_add_up_fail():
    vectors = spectra(1e-7, 1e-7)
    vectors["inoise_spectrum"] = vectors["inoise_spectrum"] * 2
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] * 2
    with pytest.raises(noise_groups.NoiseGroupError):
        noise_groups.group_powers(vectors)


def test_the_bodies_line_is_read_and_its_absence_fails():
    assert noise_groups.bodies_uv("vn_uv = 4.8\nvn_resistor_bodies_uv = 0.372\n") == pytest.approx(0.372)
    with pytest.raises(noise_groups.NoiseGroupError):
        noise_groups.bodies_uv("vn_uv = 4.8\n")


@pytest.mark.parametrize("cells, message", [
    ("* ingmir_core, extracted by Magic\n.subckt ingmir_core VDD VSS\n.ends\n", "extraction"),
    (".include /build/spice/ingmir_core.spice\n", "no noise run"),
])
def test_an_extracted_run_or_a_deck_without_noise_fails(tmp_path, cells, message):
    (tmp_path / "run.sp").write_text("* deck\n.control\nop\n.endc\n")
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(noise_groups.NoiseGroupError, match=message):
        noise_groups.main([str(tmp_path), "--spiceinit", str(tmp_path)])
