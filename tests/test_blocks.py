# block figures

import math

import numpy as np
import pytest

from golref import blocks

SUPPLY = 1.2
KT = blocks.BOLTZMANN * 300.15


def search(threshold, prior=-1, trials=blocks.SEARCH_TRIALS, span=blocks.SEARCH_SPAN_V):
    """The deck's bisection against an ideal comparator, printed as the deck prints it."""
    low, high, lines = -span, span, []
    for trial in range(trials):
        vd = (low + high) / 2
        bit = SUPPLY if vd > threshold else 0.0
        lines.append(f"trial {trial} prior {prior} vd {vd:.9g} bit {bit:g}")
        if bit > SUPPLY / 2:
            high = vd
        else:
            low = vd
    return lines


def rc_spectrum(resistance, capacitance, stop_hz=1e14):
    frequency = np.logspace(3, math.log10(stop_hz), 20 * int(round(math.log10(stop_hz) - 3)) + 1)
    density = np.sqrt(4 * KT * resistance) / np.abs(1 + 2j * np.pi * frequency * resistance * capacitance)
    return frequency, density


# Noise integration

def test_rc_integrates_to_ktc():
    print("10 kohm into 1 pF integrates to kT/C")
    rms, last_decade = blocks.integrate_noise(*rc_spectrum(10e3, 1e-12))
    assert rms == pytest.approx(math.sqrt(KT / 1e-12), rel=5e-3)
    assert last_decade < 1e-3


def test_single_pole_known_answer():
    print("a 1 MHz pole of 1 uV/rtHz integrates to sqrt(pi/2 x 1 MHz) uV")
    frequency = np.logspace(0, 12, 241)
    density = 1e-6 / np.sqrt(1 + (frequency / 1e6)**2)
    rms, _ = blocks.integrate_noise(frequency, density)
    assert rms == pytest.approx(1e-6 * math.sqrt(math.pi / 2 * 1e6), rel=5e-3)
    doubled, _ = blocks.integrate_noise(frequency, 2 * density)
    assert doubled == pytest.approx(2 * rms)


def test_white_noise_last_decade():
    print("white noise from 1 kHz to 1 MHz puts 900 of its 999 kHz of power in the last decade")
    frequency = np.logspace(3, 6, 61)
    rms, last_decade = blocks.integrate_noise(frequency, np.full(61, 1e-8))
    assert rms == pytest.approx(1e-8 * math.sqrt(1e6 - 1e3), rel=1e-3)
    assert last_decade == pytest.approx(900 / 999, rel=1e-3)


def test_unconverged_spectrum_fails(tmp_path):
    print("a sweep that stops at the pole must fail")
    frequency, density = rc_spectrum(10e3, 1e-12, stop_hz=1e8)
    np.savetxt(tmp_path / "short.txt", np.column_stack([frequency, density]))
    with pytest.raises(blocks.MeasurementError, match="converged"):
        blocks.noise_figure(tmp_path, "short.txt")


@pytest.mark.parametrize("frequency, density", [
    ([1e3, 1e4, 1e5], [1e-8, float("nan"), 1e-8]),
    ([1e5, 1e4, 1e3], [1e-8, 1e-8, 1e-8]),
    ([1e3, 1e4, 1e5], [1e-8, -1e-8, 1e-8]),
    ([1e3, 1e4], [1e-8, 1e-8]),
    ([1e3, 2e3, 3e3], [1e-8, 1e-8, 1e-8]),
    ([1e3, 1e4, 1e5], [0.0, 0.0, 0.0]),
])
def test_garbled_spectrum_fails(frequency, density):
    print(f"spectrum {frequency} {density} must fail")
    with pytest.raises(blocks.MeasurementError):
        blocks.integrate_noise(frequency, density)


def test_spectrum_file_is_read(tmp_path):
    print("reading a wrdata spectrum, a missing one and a garbled one")
    frequency, density = rc_spectrum(10e3, 1e-12)
    path = tmp_path / "spectrum.txt"
    np.savetxt(path, np.column_stack([frequency, density]))
    read_frequency, read_density = blocks.read_spectrum(path)
    assert read_frequency[0] == pytest.approx(1e3) and read_density[-1] == pytest.approx(density[-1])
    with pytest.raises(blocks.MeasurementError):
        blocks.read_spectrum(tmp_path / "absent.txt")
    (tmp_path / "garbled.txt").write_text("1e3 4e-9\nError: noise simulation aborted\n")
    with pytest.raises(blocks.MeasurementError):
        blocks.read_spectrum(tmp_path / "garbled.txt")
    (tmp_path / "one_column.txt").write_text("1e3\n1e4\n1e5\n")
    with pytest.raises(blocks.MeasurementError):
        blocks.read_spectrum(tmp_path / "one_column.txt")


# Comparator search

@pytest.mark.parametrize("threshold", [1.234e-3, -1.234e-3, 3e-6, -3e-6])
def test_search_finds_the_threshold(threshold):
    print(f"bisection against a threshold of {threshold * 1e3:+.4f} mV")
    trials = blocks.read_trials("\n".join(search(threshold, -1) + search(threshold, 1)))
    for prior in (-1, 1):
        offset, width = blocks.offset_from_trials(trials[prior], SUPPLY)
        assert abs(offset - threshold) <= width / 2
        assert width <= blocks.RESOLUTION_V
        assert math.copysign(1, offset) == math.copysign(1, threshold)


def test_swapped_decisions_fail():
    print("a comparator that decides the other way round gives no monotonic crossing")
    trials = blocks.read_trials("\n".join(search(1e-3, -1) + search(1e-3, 1)))[-1]
    swapped = [(vd, SUPPLY - bit) for vd, bit in trials]
    with pytest.raises(blocks.MeasurementError):
        blocks.offset_from_trials(swapped, SUPPLY)


def test_threshold_outside_the_span_fails():
    print("an offset beyond the search span must fail")
    trials = blocks.read_trials("\n".join(search(20e-3, -1) + search(20e-3, 1)))
    with pytest.raises(blocks.MeasurementError, match="outside"):
        blocks.offset_from_trials(trials[1], SUPPLY)


def test_undecided_bit_fails():
    print("a bit at mid-rail must fail")
    with pytest.raises(blocks.MeasurementError, match="undecided"):
        blocks.offset_from_trials([(1e-3, 1.2), (-1e-3, 0.0), (0.0, 0.6)], SUPPLY)


def test_coarse_search_fails():
    print("a search that ends 0.2 mV wide must fail")
    with pytest.raises(blocks.MeasurementError, match="wide"):
        blocks.offset_from_trials([(0.1e-3, 1.2), (-0.1e-3, 0.0)], SUPPLY)


def test_missing_or_garbled_trials_fail():
    print("a log short of one trial, or with a garbled prior, must fail")
    lines = search(0.0, -1) + search(0.0, 1)
    with pytest.raises(blocks.MeasurementError):
        blocks.read_trials("\n".join(lines[:-1]))
    with pytest.raises(blocks.MeasurementError):
        blocks.read_trials("\n".join(lines).replace("prior 1 ", "prior 2 "))
    with pytest.raises(blocks.MeasurementError):
        blocks.read_trials("")


# Referrals and deck pieces

def test_discharge_current_known_answer():
    print("6.5 pF discharged for 200 ns at 27 C carries C NF VT / t")
    vt = blocks.BOLTZMANN * 300.15 / blocks.ELECTRON
    assert blocks.discharge_current(6.5e-12, 27.0) == pytest.approx(6.5e-12 * 1.018 * vt / 200e-9)
    assert blocks.discharge_current(6.5e-12, 27.0) == pytest.approx(0.8557e-6, rel=1e-3)
    assert blocks.discharge_current(6.5e-12, 85.0) > blocks.discharge_current(6.5e-12, -40.0)


def test_ktc_known_answer():
    print("kT/C of 1 pF at 27 C is 64.4 uV")
    assert blocks.ktc(1e-12, 27.0) == pytest.approx(64.37e-6, rel=1e-3)


def test_unit_plates_are_found(tmp_path):
    print("finding the inner plates of two units, and failing on a cell without them")
    path = tmp_path / "cell.spice"
    path.write_text(".subckt golref_dac_core a b c\nXCA0 righta lefta cap_cmim w=8.11u l=8.11u\n"
                    "XCA1 righta lefta cap_cmim w=8.11u l=8.11u\nXCC0 righta leftc cap_cmim w=8.11u l=8.11u\n"
                    ".ends golref_dac_core\n")
    nodes = blocks.unit_plates(path, "golref_dac_core", "xdac", "righta", "lefta")
    assert nodes == ["xdac.xca0.1", "xdac.xca1.1"]
    assert blocks.plate_sum(nodes, "xdac.lefta") == "v(xdac.xca0.1)+v(xdac.xca1.1)-2*v(xdac.lefta)"
    with pytest.raises(blocks.MeasurementError):
        blocks.unit_plates(path, "golref_dac_core", "xdac", "rightb", "leftb")
    with pytest.raises(blocks.MeasurementError):
        blocks.unit_plates(path, "golref_int2", "xint2", "slp", "srp")
    with pytest.raises(blocks.MeasurementError):
        blocks.unit_plates(tmp_path / "absent.spice", "golref_dac_core", "xdac", "righta", "lefta")


def test_noise_header_refuses_klu(tmp_path):
    print("a corner header that selects KLU must fail")
    header = tmp_path / "corner.lib"
    header.write_text(".option reltol=1e-4 klu\n.temp 27\n")
    point = {"header": str(header), "vdd": 1.2, "dvdd": 1.2, "temp": 27.0, "netlist": None}
    with pytest.raises(blocks.MeasurementError, match="KLU"):
        blocks.noise_header(point)
    header.write_text(".option reltol=1e-4\n.temp 27\n")
    assert blocks.noise_header(point)[-1] == ".option sparse"
