"""Crossed-corner header tests."""

import pytest

from golref import crossed


def test_header_takes_the_passive_corner_given():
    print("ss transistors with bcs passives at 1.08 V and -40 C")
    corner = {"name": "x", "process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs",
              "hbt": "bcs", "params": {"dvdd": 1.08}}
    text = crossed.header(corner)
    assert "cornerMOSlv.lib mos_ss" in text and "cornerRES.lib res_bcs" in text
    assert "cornerHBT.lib hbt_bcs" in text and ".temp -40" in text and ".param dvdd=1.08" in text
    assert "reltol=1e-4" in text


def test_header_defaults_the_passives_to_the_process():
    text = crossed.header({"name": "y", "process": "ff", "vdd": 1.32, "temp": 85})
    assert "cap_bcs" in text and ".param dvdd=1.32" in text


def test_every_crossing_is_read():
    names = [corner["name"] for corner in crossed.corners()]
    assert len(names) == 6 and "slow_cold_high" in names


def test_missing_corners_fail(tmp_path):
    path = tmp_path / "empty.toml"
    path.write_text('include = "signoff/golref.toml"\n')
    with pytest.raises(ValueError):
        crossed.corners(path)
