import sys

import pytest

from postrun import ROOT

sys.path.insert(0, str(ROOT / "analysis"))
import contributions  # noqa: E402

NETLIST = """.subckt ingmir_buffer VDD VSS INP FB
XMN5A s1 INP tail tail sky130_fd_pr__nfet_01v8 L=20 W=12.5 nf=2 ad=1
+ ps=2 mult=1 m=1
XR1 n1 nz VSS sky130_fd_pr__res_xhigh_po_0p69 L=88.9
xsub a b other_cell
.ends
"""


def test_silence_sets_mult_on_every_kit_device_but_those_kept():
    text = contributions.silence(NETLIST, {("ingmir_buffer", "XR1")})
    lines = text.splitlines()
    assert lines[1].endswith("mult=1e12 m=1")
    assert "+" not in text
    assert lines[2] == "XR1 n1 nz VSS sky130_fd_pr__res_xhigh_po_0p69 L=88.9"
    assert lines[3] == "xsub a b other_cell"


def test_silence_adds_mult_where_the_line_has_none():
    text = contributions.silence(NETLIST, {("ingmir_buffer", "XMN5A")})
    assert text.splitlines()[2].endswith("L=88.9 mult=1e12")


def test_a_device_of_another_cell_is_not_kept_by_its_name():
    text = contributions.silence(NETLIST, {("ingmir_a3_ota", "XR1")})
    assert text.splitlines()[2].endswith("mult=1e12")


def test_kit_devices_are_listed_by_cell():
    assert contributions.kit_devices(NETLIST) == [("ingmir_buffer", "XMN5A"), ("ingmir_buffer", "XR1")]


@pytest.mark.parametrize("ad, acm, expected", [(100.0, 0.001, 100.0), (0.001, 100.0, -100.0),
                                               (50.0, 0.5, 40.0)])
def test_cmrr_from_the_log_in_both_orders(ad, acm, expected):
    log = f"ad                  =  {ad:e}\nacm                 =  {acm:e}\n"
    assert contributions.cmrr_db(log) == pytest.approx(expected)


@pytest.mark.parametrize("log", ["ad = 1.0e+02\n", "", "ad = 1e2\nacm = -1e-3\n", "acm = 1e-3\n"])
def test_a_missing_or_garbled_log_fails(log):
    with pytest.raises(contributions.ContributionError):
        contributions.cmrr_db(log)


@pytest.mark.parametrize("out, ref, expected", [(0.95, 0.9, 0.05), (0.85, 0.9, -0.05), (1.1, 0.9, 0.2)])
def test_offset_keeps_its_sign(out, ref, expected):
    log = f"out_settled         =  {out:e}\nref_settled         =  {ref:e}\n"
    assert contributions.offset_v(log) == pytest.approx(expected)


@pytest.mark.parametrize("log", ["out_settled = 0.9\n", "", "out_settled = 0.9\nref_settled = nan0x\n"])
def test_a_missing_or_garbled_offset_log_fails(log):
    with pytest.raises(contributions.ContributionError):
        contributions.offset_v(log)


def test_shares_of_offset_and_cmrr():
    assert contributions.share("offset", -0.2, -0.05) == pytest.approx(0.25)
    assert contributions.share("offset", 0.2, -0.05) == pytest.approx(-0.25)
    assert contributions.share("cmrr", 80.0, 100.0) == pytest.approx(0.1)
    assert contributions.share("cmrr", 100.0, 80.0) == pytest.approx(10.0)
    with pytest.raises(contributions.ContributionError):
        contributions.share("offset", 0.0, 0.1)
