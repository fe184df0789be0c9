"""measure.offset: the gate sources, the sigma shares and their groups."""

import math

import pytest

from measure import MeasureError
from measure import offset

NETLIST = """* four blocks, one device or two each
.subckt rqm_bias IBIAS d VDDA VSSA
XNR1 y t VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends rqm_bias
.subckt rqm_input IX a1 vbp VDDA VSSA
XRXA rx IX VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=16
XRA1_1 a1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=8
Cw_ix IX VSSA 150f
.ends rqm_input
.subckt rqm_squarer d a1 c1 VSSA
X0 c1 d a1 VSSA sky130_fd_pr__nfet_01v8_lvt w=0.9 l=4
.ends rqm_squarer
.subckt rqm_output c1 IOUT VSSA
XME1 s1 e1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=4.8 l=6
.ends rqm_output
.subckt other a b
X9 a b a a sky130_fd_pr__nfet_01v8 w=1 l=1
.ends other
"""

MM = {"sky130_fd_pr__nfet_01v8": 3.356e-3, "sky130_fd_pr__pfet_01v8": 5.856e-3,
      "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3}


def test_gate_sources_put_one_source_on_each_gate():
    text, devs = offset.gate_sources(NETLIST)
    assert [d["name"] for d in devs] == ["XNR1", "XRXA", "XRA1_1", "X0", "XME1"]
    # the device's gate moves to its own net, and the source joins it to the old one
    assert "XRXA rx gos2 VSSA VSSA" in text
    assert "vos2 IX gos2 0" in text
    # devices outside the four blocks, and passives, are left alone
    assert "X9 a b a a" in text and "Cw_ix IX VSSA 150f" in text
    assert devs[1]["w"] == 8 and devs[1]["l"] == 2 and devs[1]["g"] == "IX"


def test_a_block_without_devices_fails():
    with pytest.raises(MeasureError):
        offset.gate_sources(NETLIST.replace("XME1 s1 e1", "* XME1 s1 e1"))


def test_sigma_vt_from_area():
    dev = {"model": "sky130_fd_pr__nfet_01v8", "w": 4.0, "l": 4.0, "mult": 1.0}
    assert offset.sigma_vt(dev, MM) == pytest.approx(3.356e-3 / 4)
    with pytest.raises(MeasureError):
        offset.sigma_vt(dict(dev, model="sky130_fd_pr__nokit"), MM)


def test_budget_sums_in_squares_by_group():
    _, devs = offset.gate_sources(NETLIST)
    # 54 nA per mV on the pin's diode (its sigma 3.356/sqrt(16) mV), 10 nA/mV on the return,
    # nothing elsewhere: the pin's share is 54 * 0.839 nA, twice the 27 nA/mV case
    sens = {d["source"]: 0.0 for d in devs}
    sens["vos2"] = -54e-9
    sens["vos3"] = 10e-9
    groups, total = offset.budget(devs, sens, MM)
    pin = 54 * 3.356 / 4
    ret = 10 * 5.856 / 8
    assert groups["pin IX"][0] == pytest.approx(pin)
    assert groups["static: returns"][0] == pytest.approx(ret)
    assert total == pytest.approx(math.hypot(pin, ret))
    sens["vos2"] = -27e-9
    assert offset.budget(devs, sens, MM)[0]["pin IX"][0] == pytest.approx(pin / 2)


def test_budget_fails_on_a_missing_sensitivity():
    _, devs = offset.gate_sources(NETLIST)
    sens = {d["source"]: 1e-9 for d in devs[:-1]}
    with pytest.raises(MeasureError):
        offset.budget(devs, sens, MM)


def test_groups():
    base = {"w": 1, "l": 1, "mult": 1, "d": "x", "s": "VSSA"}
    g = offset.group_of
    assert g(dict(base, block="rqm_input", name="XCFXB1A", g="fx")) == "fold node fx"
    assert g(dict(base, block="rqm_input", name="XRB2_3", g="vbp")) == "static: returns"
    assert g(dict(base, block="rqm_squarer", name="X3", g="d", s="b2")) == "loop node b2"
    assert g(dict(base, block="rqm_squarer", name="X4", g="a1", s="VSSA")) == "loop node a1"
    assert g(dict(base, block="rqm_output", name="XS2_4", g="vbp")) == "static: output sources S"
    assert g(dict(base, block="rqm_output", name="XMO1", g="e1")) == "mirror node e1"
    with pytest.raises(MeasureError):
        g(dict(base, block="rqm_input", name="XNEW", g="q"))


def test_read_sens():
    base, sens = offset.read_sens("junk\nbase 1.5e-09\nsens vos1 -2e-09\nsens VOS2 3e-09\n")
    assert base == 1.5e-9 and sens == {"vos1": -2e-9, "vos2": 3e-9}
    with pytest.raises(MeasureError):
        offset.read_sens("sens vos1 -2e-09\n")


def test_read_mm(tmp_path):
    p = tmp_path / "g.spice"
    p.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ; nmos\n")
    assert offset.read_mm(p) == {"sky130_fd_pr__nfet_01v8": 3.356e-3}
    p.write_text("nothing\n")
    with pytest.raises(MeasureError):
        offset.read_mm(p)
