"""Dropping shorted dummies from the extracted core."""

import pytest

from golref import extracted

NETLIST = """* core, extracted by Magic
.subckt core a b e vss
XQ1 a a e vss npn13g2 nx=1
XQ2 vss vss vss vss npn13g2 nx=1
XC1 a b cap_cmim w=8.11u
+ l=8.11u
XC2 vss vss cap_cmim w=8.11u l=8.11u
XM1 b a vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 a b 1.5e-17
Cw1 vss vss 2e-17
.ends core
"""


def test_drops_only_shorted_devices():
    print("dropping two dummies and a shorted wire capacitance")
    text, dropped = extracted.drop_shorted(NETLIST)
    assert dropped == 3
    assert "XQ1 a a e vss" in text and "XM1 b a vss vss" in text and "Cw0 a b" in text
    assert "XQ2" not in text and "XC2" not in text and "Cw1" not in text
    assert "XC1 a b cap_cmim w=8.11u l=8.11u" in text


def test_one_terminal_apart_is_kept():
    print("keeping a device with one terminal on another net")
    text, dropped = extracted.drop_shorted(NETLIST.replace("XQ2 vss vss vss vss", "XQ2 vss vss e vss"))
    assert dropped == 2 and "XQ2 vss vss e vss" in text


def test_garbled_netlists_fail():
    print("refusing netlists without one subcircuit, and unknown devices")
    with pytest.raises(extracted.NetlistError):
        extracted.drop_shorted("")
    with pytest.raises(extracted.NetlistError):
        extracted.drop_shorted(NETLIST.replace(".ends core", ""))
    with pytest.raises(extracted.NetlistError):
        extracted.drop_shorted(NETLIST.replace("XM1 b a vss vss", "V1 b a"))
    with pytest.raises(extracted.NetlistError):
        extracted.drop_shorted(NETLIST.replace("Cw0 a b 1.5e-17", "Cw0 a"))


def test_missing_file_fails(tmp_path):
    print("refusing a missing netlist")
    with pytest.raises(FileNotFoundError):
        extracted.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
