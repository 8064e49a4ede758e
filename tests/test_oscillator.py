# oscillator period

import numpy as np
import pytest

from golref import oscillator, waveform

VDD = 1.2


def square(half_ns, start_ns=500.0, stop_ns=4000.0, step_ns=0.5, duty=0.5):
    """tick low until start, then toggling with the given half period."""
    time = np.arange(0.0, stop_ns, step_ns) * 1e-9
    period = 2 * half_ns * 1e-9
    phase = np.mod(time - start_ns * 1e-9, period)
    tick = np.where((time > start_ns * 1e-9) & (phase < 2 * duty * half_ns * 1e-9), VDD, 0.0)
    return time, tick


def test_known_half_period():
    print("half period of a 2 x 201 ns square wave")
    time, tick = square(201.0)
    assert oscillator.half_period(time, tick, VDD, 0.5e-6) * 1e9 == pytest.approx(201.0, abs=0.5)


def test_uneven_halves_average():
    print("one-shots of 180 and 220 ns give t = 200 ns")
    time, tick = square(200.0, duty=0.45)
    assert oscillator.half_period(time, tick, VDD, 0.5e-6) * 1e9 == pytest.approx(200.0, abs=0.5)


def test_too_few_periods_fail():
    print("a run that stops after two periods must fail")
    time, tick = square(400.0, stop_ns=2200.0)
    with pytest.raises(waveform.WaveformError):
        oscillator.half_period(time, tick, VDD, 0.5e-6)


def test_stopped_oscillator_fails():
    print("a tick that never toggles must fail")
    time = np.linspace(0, 4e-6, 1000)
    with pytest.raises(waveform.WaveformError):
        oscillator.half_period(time, np.zeros_like(time), VDD, 0.5e-6)


def test_deck_holds_the_code():
    print("the deck drives trim bits 0 and 5 high for code 33")
    point = {"vdd": 1.2, "dvdd": 1.2, "temp": 27.0, "header": None, "netlist": None}
    text = oscillator.deck(point, 33)
    assert "Vtrim0 trim0_s 0 pwl(0 0 0.1u 1.2)" in text and "Vtrim5 trim5_s 0 pwl(0 0 0.1u 1.2)" in text
    assert "Vtrim1 trim1_s 0 pwl(0 0 0.1u 0)" in text
    assert "reltol=1e-4" in text and "chgtol=1e-16" in text and "rshunt" not in text


def test_code_out_of_range_fails(tmp_path):
    print("code 64 must fail")
    with pytest.raises(ValueError):
        oscillator.run({}, 64, tmp_path)
