# trim bench measurements

import pytest

from golref import spice, trim

LOG = """
Initial Transient Solution
found_rise          =  5.009250e-04 targ=  5.009250e-04 trig=  0.000000e+00
found_fall          =  5.011260e-04 targ=  5.011260e-04 trig=  0.000000e+00
done                =  1.200000e+00
"""


def test_measures_parsed():
    print("parsing a meas log")
    values = trim.parse_measures(LOG, ["found_rise", "found_fall", "done"])
    assert values["found_rise"] == pytest.approx(500.925e-6)
    assert values["done"] == pytest.approx(1.2)


def test_missing_measure_fails():
    print("a missing meas must fail")
    with pytest.raises(spice.SimulationError):
        trim.parse_measures(LOG, ["found_rise", "error"])


def test_failed_measure_fails():
    print("a failed meas must fail even with an old value")
    text = LOG + "Error: measure  done  when(WHEN) : out of interval\n"
    with pytest.raises(spice.SimulationError):
        trim.parse_measures(text, ["done"])


def test_width_of_known_pulse():
    print("width of a 201 ns pulse")
    assert trim.pulse_width_ns(500.925e-6, 501.126e-6) == pytest.approx(201.0, abs=1e-6)


def test_swapped_edges_fail():
    print("a fall before the rise must fail")
    with pytest.raises(ValueError):
        trim.pulse_width_ns(501.126e-6, 500.925e-6)


def test_code_lsb_first():
    print("code 33 and code 6 from bit levels")
    assert trim.code_from_levels([1.2, 0, 0, 0, 0, 1.2], 1.2) == 33
    assert trim.code_from_levels([0.01, 1.19, 1.18, 0.0, 0.02, 0.0], 1.2) == 6


def test_code_between_rails_fails():
    print("a bit at mid-rail must fail")
    with pytest.raises(ValueError):
        trim.code_from_levels([1.2, 0.6, 0, 0, 0, 0], 1.2)


def test_code_needs_six_bits():
    print("five levels must fail")
    with pytest.raises(ValueError):
        trim.code_from_levels([0, 0, 0, 0, 0], 1.2)


def test_half_periods_known():
    print("high 201 ns and low 199 ns, either fall order")
    values = {"osc5_rise1": 10.0e-6, "osc5_rise2": 10.4e-6, "osc5_fall1": 10.201e-6, "osc5_fall2": 10.601e-6}
    high, low = trim.half_periods(values, 5)
    assert high == pytest.approx(201.0) and low == pytest.approx(199.0)
    values.update({"osc5_fall1": 9.99e-6, "osc5_fall2": 10.201e-6})
    assert trim.half_periods(values, 5) == pytest.approx((201.0, 199.0))


def test_half_periods_without_fall_fail():
    print("no fall inside the period must fail")
    values = {"osc5_rise1": 10.0e-6, "osc5_rise2": 10.4e-6, "osc5_fall1": 9.9e-6, "osc5_fall2": 10.5e-6}
    with pytest.raises(ValueError):
        trim.half_periods(values, 5)


POINT = {"name": "typical", "vdd": 1.2, "dvdd": 1.2, "temp": 27.0, "header": None, "netlist": None, "dir": "."}


def test_sweep_times_oscillator_at_tick():
    print("one-shot t at dc, oscillator half periods at tick")
    text, names = trim.sweep_deck(POINT, [5])
    shot = [line for line in text.splitlines() if line.startswith(".meas tran shot5_")]
    osc = [line for line in text.splitlines() if line.startswith(".meas tran osc5_")]
    assert len(shot) == 2 and all("v(dc)=0.6" in line for line in shot)
    assert len(osc) == 4 and all("v(tick)=0.6" in line for line in osc)
    assert "osc5_fall2" in names and "shot5_rise" in names


def test_decks_at_signoff_tolerances():
    print("sweep deck at reltol 1e-4, chgtol 1e-16, trap")
    text, _ = trim.sweep_deck(POINT, [0])
    option = next(line for line in text.splitlines() if line.startswith(".option") and "method=" in line)
    assert "method=trap" in option and "reltol=1e-4" in option and "chgtol=1e-16" in option
    assert "rshunt" not in text and "gear" not in text


def test_sweep_limits_oscillator_codes():
    print("codes 0 to 3 as one-shots, only code 2 in oscillator mode")
    text, names = trim.sweep_deck(POINT, [0, 1, 2, 3], [2])
    assert [name for name in names if name.startswith("osc")] == ["osc2_rise1", "osc2_rise2", "osc2_fall1",
                                                                   "osc2_fall2"]
    assert sum(name.startswith("shot") for name in names) == 8
