import pytest

from measure.arrangements import ARRANGEMENTS, ArrangementError, netlist


def devices(text, prefix):
    return [line.split() for line in text.splitlines() if line.startswith(prefix)]


def test_previous_arrangement_has_the_old_schematic_units():
    text = netlist("previous")
    fingers = devices(text, "XMFP")
    assert len(fingers) == 16 and len(devices(text, "XMFN")) == 16
    assert ["XMFP3_7", "xp3", "inp", "tail"] == fingers[-2][:4]
    assert not devices(text, "XMB") and not devices(text, "XMRSTTAIL")
    assert devices(text, "XMSP0_0")[0][1:4] == ["dp", "enp0", "xp0"]


def test_balanced_pmos_switch_loads_the_other_side_on_the_same_enable():
    text = netlist("pmos_balanced")
    switch, balance = devices(text, "XMSP2_1")[0], devices(text, "XMBP2_1")[0]
    assert switch[1:4] == ["dp", "enp2b", "xp2"] and "pfet" in switch[5]
    assert balance[1:4] == ["dn", "enp2b", "yp2"]
    assert devices(text, "XMDP2_1")[0][1:4] == ["yp2", "vss", "vss"]
    assert devices(text, "XMPQenp2")[0][1:3] == ["enp2b", "enp2"]


def test_every_arrangement_is_one_closed_subcircuit():
    for name in ARRANGEMENTS:
        text = netlist(name)
        assert text.count(".subckt sense_amp ") == 1 and text.rstrip().endswith(".ends sense_amp")


def test_an_unknown_arrangement_fails():
    with pytest.raises(ArrangementError):
        netlist("nokit")
