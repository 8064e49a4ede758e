"""Generated netlists match their generator."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_dac_core_is_generated(tmp_path):
    target = tmp_path / "golref_dac_core.spice"
    subprocess.run([sys.executable, str(ROOT / "tools" / "gen_dac_core.py"), str(target)], check=True)
    assert target.read_text() == (ROOT / "spice" / "golref_dac_core.spice").read_text()


def test_dac_core_counts():
    text = (ROOT / "spice" / "golref_dac_core.spice").read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("XQ")]
    emitters = {}
    for fields in devices:
        emitters[fields[3]] = emitters.get(fields[3], 0) + 1
    assert emitters == {"emita": 16, "emitb": 240, "emitc": 8, "vss": 72}
    units = {}
    for line in text.splitlines():
        if "cap_cmim" in line:
            pair = tuple(line.split()[1:3])
            units[pair] = units.get(pair, 0) + 1
    assert units == {("righta", "lefta"): 64, ("rightb", "leftb"): 64, ("righta", "leftc"): 9,
                     ("rightb", "leftz"): 9, ("rinp", "cinp"): 8, ("rinn", "cinn"): 8}
