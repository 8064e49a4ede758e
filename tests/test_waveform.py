"""Bit sampling and power tests."""

import numpy as np
import pytest

from golref import waveform

VDD = 1.2


def synthetic(bits, reset_cycles=2, period=1e-6, step=5e-9):
    """clk high in the first half of each cycle; bit changes 100 ns after clk rise."""
    cycles = reset_cycles + len(bits) + 1
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    cycle = (time // period).astype(int)
    clk = np.where(phase < period / 2, VDD, 0.0)
    frame = np.where((cycle >= reset_cycles) & (cycle < reset_cycles + len(bits)), VDD, 0.0)
    level = np.zeros_like(time)
    for index, bit in enumerate(bits):
        start = (reset_cycles + index) * period + 100e-9
        level[time >= start] = VDD * bit
    return {"time": time, "clk": clk, "frame": frame, "bit": level}


def test_known_bits():
    rng = np.random.default_rng(3)
    bits = rng.integers(0, 2, 256)
    found, edges = waveform.frame_bits(synthetic(bits), VDD)
    assert (found == bits).all()
    assert edges[0] == pytest.approx(2.5e-6, abs=10e-9)


def test_reset_cycles_left_out():
    """The bit line is high through the reset cycles; the first bit must be cycle 0's."""
    bits = np.tile([0, 1], 128)
    table = synthetic(bits)
    table["bit"][table["time"] < 2e-6] = VDD
    found, edges = waveform.frame_bits(table, VDD)
    assert found[0] == 0 and (found == bits).all()
    early = dict(table, frame=np.roll(table["frame"], -200))
    shifted, _ = waveform.frame_bits(early, VDD)
    assert shifted[0] == 1


def test_short_frame_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.frame_bits(synthetic(np.ones(200, dtype=int)), VDD)


def test_half_level_bit_fails():
    table = synthetic(np.ones(256, dtype=int))
    table["bit"] = table["bit"] * 0.5
    with pytest.raises(waveform.WaveformError):
        waveform.frame_bits(table, VDD)


def test_mean_power():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, 10e-6, 30e-6)
    assert waveform.mean_power(time, current, 1.2, 0, 5e-6) == pytest.approx(12e-6, rel=1e-2)
    assert waveform.mean_power(time, current, 1.2, 5e-6, 10e-6) == pytest.approx(36e-6, rel=1e-2)
    assert waveform.mean_power(time, current, 1.2, 0, 10e-6) == pytest.approx(24e-6, rel=1e-2)
    with pytest.raises(waveform.WaveformError):
        waveform.mean_power(time, current, 1.2, 5e-6, 20e-6)


def test_read_table(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 0 2\n1e-9 1.1 1e-9 2.2\n")
    table = waveform.read_table(path, ["a", "b"])
    assert table["b"][1] == pytest.approx(2.2)
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(path, ["a"])
    (tmp_path / "bad.txt").write_text("0 x\n")
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "bad.txt", ["a"])
    with pytest.raises(waveform.WaveformError):
        waveform.read_table(tmp_path / "missing.txt", ["a"])
