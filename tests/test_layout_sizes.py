"""The drawn core's resistor and MIM sizes against the leaves.

signoff's LVS compares transistor sizes but not resistor bodies, so a length changed in one
place only would pass it.
"""
import re

import pytest

from postrun import ROOT

SCRIPT = ROOT / "layout" / "ingmir_core.tcl"


def script_value(text, name):
    match = re.search(rf"^set {name} (.+)$", text, re.M)
    if not match:
        raise ValueError(f"layout script sets no {name}")
    return match.group(1).strip()


def leaf_device(cell, device):
    text = (ROOT / "leaves" / f"{cell}.spice").read_text()
    line = next((line for line in text.splitlines() if line.startswith(device + " ")), None)
    if line is None:
        raise ValueError(f"{cell} has no {device}")
    code = line.partition(";")[0].split()
    model = next(word for word in code if word.startswith("sky130_fd_pr__"))
    return model, dict(word.split("=") for word in code if "=" in word)


def test_nulling_resistor_is_drawn_at_the_leaf_size():
    model, params = leaf_device("ingmir_buffer", "XR1")
    text = SCRIPT.read_text()
    assert float(script_value(text, "nulling_length")) == float(params["L"])
    assert f"sky130::{model} ${{name}}_r1 l $nulling_length" in text


def test_r1_is_drawn_at_the_leaf_size():
    model, params = leaf_device("ingmir_r1", "XR1")
    text = SCRIPT.read_text()
    assert float(script_value(text, "r1_length")) == float(params["L"])
    assert f"sky130::{model} r1 l $r1_length" in text


def test_miller_units_are_drawn_at_the_leaf_size():
    text = (ROOT / "leaves" / "ingmir_buffer.spice").read_text()
    units = [line for line in text.splitlines() if line.startswith("XC1")]
    words = dict(pair.split() for pair in re.findall(r"(\w+ [\d.]+)", script_value(SCRIPT.read_text(), "miller")))
    assert len(units) == int(words["nx"]) * int(words["ny"])
    for line in units:
        params = leaf_device("ingmir_buffer", line.split()[0])[1]
        assert (float(params["W"]), float(params["L"])) == (float(words["w"]), float(words["l"]))


def test_a_missing_setting_fails():
    with pytest.raises(ValueError):
        script_value("set r1_length 28.6\n", "nulling_length")
