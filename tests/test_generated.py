"""Generated netlists match their generator."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORE = ROOT / "spice" / "golref_dac_core.spice"
UNIT_FF = 1.5 * 8.11 ** 2 + 0.16 * 8.11


def capacitance_ff(line):
    """Typical capacitance of one cap_cmim line, sidewall included."""
    width = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    length = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
    return 1.5 * width * length + 0.08 * (width + length)


def test_dac_core_is_generated(tmp_path):
    print("regenerating the DAC core")
    target = tmp_path / "golref_dac_core.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_dac_core.py"), str(target)], check=True)
    assert target.read_text() == CORE.read_text()


def test_dac_core_devices():
    print("counting npn13G2 instances")
    text = CORE.read_text()
    groups = {}
    for line in text.splitlines():
        if "npn13G2" in line and line.startswith("XQ"):
            fields = line.split()
            nx = int(re.search(r"Nx=(\d+)", line).group(1))
            assert "m=" not in line
            groups.setdefault(fields[3], []).append(nx)
    assert {name: len(devices) for name, devices in groups.items()} == {"emita": 16, "emitb": 80, "emitc": 8}
    area = {name: sum(devices) for name, devices in groups.items()}
    assert area["emitb"] == 15 * area["emita"]
    assert set(groups["emita"]) == {1} and set(groups["emitc"]) == {1}


def test_dac_core_capacitors():
    print("checking capacitor values against 0.1 pF units")
    units = {}
    for line in CORE.read_text().splitlines():
        if "cap_cmim" in line and line.startswith("X"):
            pair = tuple(line.split()[1:3])
            units[pair] = units.get(pair, 0) + capacitance_ff(line) / UNIT_FF
    units = {pair: round(count, 2) for pair, count in units.items()}
    assert units == {("righta", "lefta"): 65, ("rightb", "leftb"): 65, ("righta", "leftc"): 9,
                     ("rightb", "leftz"): 9, ("rinp", "cinp"): 8, ("rinn", "cinn"): 8}


def test_emitters_tied_outside_discharge():
    print("checking that every emitter has a switch to vss and a tie to its plate")
    lines = CORE.read_text().splitlines()
    for group in "abc":
        emitter, plate = f"emit{group}", f"left{group}"
        to_vss = [line for line in lines if line.split()[1:4] == [emitter, "dc", "vss"]]
        tie = [line for line in lines if line.split()[1:4] == [emitter, "dc", plate]]
        assert len(to_vss) == 1 and "sg13_lv_nmos" in to_vss[0]
        assert len(tie) == 1 and "sg13_lv_pmos" in tie[0]


def test_no_rshunt_in_decks():
    print("checking that no deck sets rshunt")
    for deck in (ROOT / "benches").glob("*.sp"):
        assert "rshunt" not in deck.read_text().lower(), deck.name
