# kit-cell drivers and loads in every deck

from pathlib import Path

import pytest

from golref import calibration, conversion, netcheck, oscillator

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POINT = {"name": "typical", "vdd": 1.2, "dvdd": 1.2, "temp": 27.0, "header": None, "netlist": None,
         "dir": ROOT / "build" / "manual"}


@pytest.fixture(scope="module")
def known():
    return netcheck.library(), netcheck.kit_cells()


@pytest.mark.parametrize("path", sorted((ROOT / "benches").glob("*.sp")), ids=lambda path: path.name)
def test_bench_is_clean(path, known):
    print(f"checking {path.name}")
    assert netcheck.check_deck(path.read_text(), *known) == []


@pytest.mark.parametrize("path", sorted((ROOT / "spice").glob("*.spice")), ids=lambda path: path.name)
def test_subcircuits_are_clean(path, known):
    print(f"checking {path.name}")
    assert netcheck.check_subcircuits(path.read_text(), *known) == []


def test_frame_deck_is_clean(tmp_path, known):
    print("checking the frame deck")
    text = conversion.frame_deck(POINT, 32, tmp_path, cycles=3)
    assert netcheck.check_deck(text, *known) == []


def test_oscillator_deck_is_clean(known):
    print("checking the oscillator deck")
    assert netcheck.check_deck(oscillator.deck(POINT, 17), *known) == []


def test_first_cut_loads_fail(known):
    print("the first cut's input-first loads must fail on both rules")
    found = netcheck.check_deck((CASES / "first_cut_startup.sp").read_text(), *known)
    assert any(problem.startswith("net bit: output of xbit_load shares it with xcore.xcmp") for problem in found)
    assert "net bit_buf: input of xbit_load (sg13g2_inv_1) is undriven" in found
    assert any(problem.startswith("net frame: output of xframe_load") for problem in found)
    assert "net frame_buf: input of xframe_load (sg13g2_inv_1) is undriven" in found


def test_two_drivers_fail(known):
    print("two inverters on one net must fail")
    found = netcheck.check_deck((CASES / "loads_two_drivers.sp").read_text(), *known)
    assert found == ["net y: output of xfirst shares it with xsecond (sg13g2_inv_1)",
                     "net y: output of xsecond shares it with xfirst (sg13g2_inv_1)"]


def test_floating_input_fails(known):
    print("an open gate input must fail")
    found = netcheck.check_deck((CASES / "loads_floating_input.sp").read_text(), *known)
    assert found == ["net open: input of xgate (sg13g2_nand2_1) is undriven"]


def test_clean_case_passes(known):
    print("a chain through an RC and transistors passes")
    assert netcheck.check_deck((CASES / "loads_clean.sp").read_text(), *known) == []


def test_source_on_an_output_fails(known):
    print("a source forcing a cell's output must fail")
    text = "* forced output\nVdd vdd 0 1.2\nVa a 0 0\nVy y 0 1.2\nXinv y a vdd 0 sg13g2_inv_1\n.end\n"
    assert netcheck.check_deck(text, *known) == ["net y: output of xinv shares it with vy"]


def test_unknown_subcircuit_fails(known):
    print("an unknown subcircuit cannot be checked")
    with pytest.raises(netcheck.NetError):
        netcheck.check_deck("* unknown\nXa a b vdd 0 mystery_cell\n.end\n", *known)


def test_wrong_pin_count_fails(known):
    print("a kit cell with a missing pin cannot be checked")
    with pytest.raises(netcheck.NetError):
        netcheck.check_deck("* short\nVdd vdd 0 1.2\nXinv y a vdd sg13g2_inv_1\n.end\n", *known)


def test_garbled_line_fails(known):
    print("a garbled element line cannot be checked")
    with pytest.raises(netcheck.NetError):
        netcheck.check_deck("* garbled\nM1 a b\n.end\n", *known)
    with pytest.raises(netcheck.NetError):
        netcheck.check_deck("* empty\n.end\n", *known)


def test_calibration_deck_is_clean(known):
    print("checking the calibration-then-frame deck")
    assert netcheck.check_deck(calibration.deck(32), *known) == []
