# conversion bench measurements

import numpy as np
import pytest

from golref import calibration, conversion, convergence, spice, waveform

VDD = 1.2


def linear(base, step):
    return lambda point, code, folder: base + step * code


def test_search_keeps_the_nearer_upper_code(tmp_path):
    print("search against t = 40 + 5.2 code: 31 is nearer the 201.26 ns target than 30")
    code, t_ns, visited = conversion.search({}, tmp_path, linear(40.0, 5.2))
    assert code == 31 and t_ns == pytest.approx(201.2)
    assert visited == [32, 16, 24, 28, 30, 31]


def test_search_keeps_the_nearer_lower_code(tmp_path):
    print("search against t = 44 + 5.2 code: 30 is nearer the 201.26 ns target than 31")
    code, _, visited = conversion.search({}, tmp_path, linear(44.0, 5.2))
    assert code == 30 and visited[0] == 32 and len(visited) == len(set(visited))


def test_search_keeps_a_code_within_one_count(tmp_path):
    print("t(32) = 200.38 ns reads 320 or 319 counts: 32 must be kept without cal_error")
    table = {32: 200.3802, 33: 205.1644, 34: 210.0082, 36: 219.6946, 40: 239.1022, 48: 277.7201}
    code, _, visited = conversion.search({}, tmp_path, lambda point, code, folder: table[code])
    assert code == 32 and visited == [32, 48, 40, 36, 34, 33]


def test_search_out_of_range_fails(tmp_path):
    print("a generator that never reaches 200 ns must fail")
    with pytest.raises(conversion.SearchError):
        conversion.search({}, tmp_path, linear(40.0, 2.0))


@pytest.mark.parametrize("text", ["", "done 31 1 1", "done 31 0 0", "done x 1 0", "need", "timeout 12 1"])
def test_garbled_search_output_fails(text):
    print(f"controller output {text!r} must fail")
    with pytest.raises(conversion.SearchError):
        conversion.parse_search(text)


def test_search_output_read():
    assert conversion.parse_search("VCD info\nneed 24\n") == ("need", 24)
    assert conversion.parse_search("done 31 1 0\n") == ("done", 31)


def cycles_with_quiet(quiet, loud_cycle=None, loud=2e-6, cycles=6):
    """Supply current of 50 uA for 30 ns after each clk edge, else quiet."""
    time = np.arange(0, cycles * 1e-6, 1e-9)
    phase = np.mod(time, 0.5e-6)
    current = np.where(phase < 30e-9, 50e-6, quiet)
    if loud_cycle is not None:
        inside = (time > (loud_cycle + 0.7) * 1e-6) & (time < (loud_cycle + 0.99) * 1e-6)
        current[inside] = loud
    falls = np.arange(cycles - 1) * 1e-6 + 0.5e-6
    return time, current, falls


def test_quiet_current_known():
    print("a 0.3 uA floor between 50 uA edges reads 0.3 uA")
    time, current, falls = cycles_with_quiet(0.3e-6)
    assert conversion.quiet_current(time, current, falls) == pytest.approx(0.3e-6, rel=1e-6)


@pytest.mark.parametrize("loud_cycle", [0, 4])
def test_quiet_current_worst_cycle(loud_cycle):
    print(f"a 2 uA cycle at cycle {loud_cycle} sets the figure")
    time, current, falls = cycles_with_quiet(0.3e-6, loud_cycle)
    assert conversion.quiet_current(time, current, falls) == pytest.approx(2e-6, rel=1e-6)


def test_quiet_current_needs_a_window():
    time, current, _ = cycles_with_quiet(0.3e-6)
    with pytest.raises(waveform.WaveformError):
        conversion.quiet_current(time, current, np.array([10e-6]))


def test_frame_drop():
    print("frame 12 mV under dvdd reads 12 mV; a low frame must fail")
    time = np.linspace(0, 10e-6, 1001)
    supply = np.full_like(time, VDD)
    frame = supply - 0.012
    assert conversion.frame_low_margin(time, frame, supply, VDD, 1e-6, 9e-6) == pytest.approx(0.012)
    frame[500] = 0.0
    with pytest.raises(waveform.WaveformError):
        conversion.frame_low_margin(time, frame, supply, VDD, 1e-6, 9e-6)
    with pytest.raises(waveform.WaveformError):
        conversion.frame_low_margin(time, supply, supply, VDD, 1e-6, 12e-6)


def state_table(widths_ns, u1_steps):
    """dc high from 20 ns after each cycle start for its width; u1 steps in phi2."""
    time = np.arange(0, (len(widths_ns) + 1) * 1e-6, 0.5e-9)
    dc = np.zeros_like(time)
    u1 = np.zeros_like(time)
    for index, width in enumerate(widths_ns):
        start = index * 1e-6
        dc[(time >= start + 20e-9) & (time < start + (20 + width) * 1e-9)] = VDD
        u1[time >= start + 0.6e-6] += u1_steps[index]
    half = u1 / 2
    return {"time": time, "dc": dc, "u1p": half, "u1n": -half, "u2p": u1, "u2n": 0 * u1, "dvdd": time * 0 + VDD}


def test_states_known():
    print("per-cycle u1 and t from a synthetic run")
    table = state_table([200, 205, 190], [0.1, -0.05, 0.02])
    u1, u2, widths = conversion.sample_states(table, np.array([0, 1e-6, 2e-6]), VDD)
    assert u1 == pytest.approx([0.1, 0.05, 0.07])
    assert u2 == pytest.approx([0.1, 0.05, 0.07])
    assert widths * 1e9 == pytest.approx([200, 205, 190], abs=1)


def test_states_need_a_pulse():
    table = state_table([200, 0, 190], [0.1, 0.1, 0.1])
    table["dc"][(table["time"] > 1e-6) & (table["time"] < 2e-6)] = 0
    with pytest.raises(waveform.WaveformError):
        conversion.sample_states(table, np.array([0, 1e-6, 2e-6]), VDD)


def test_convergence_known():
    print("118 uV of u1, 59 uV of u2 and 4 ns in 204 ns")
    zeros = np.zeros(3)
    first = (np.array([0, 118e-6, 0]), zeros, np.full(3, 204e-9))
    second = (zeros, np.array([0, 0, 59e-6]), np.array([204e-9, 200e-9, 204e-9]))
    found = convergence.equivalent_pct_fs(first, second, 27.0)
    assert found["u1"] == pytest.approx(0.05, rel=1e-2)
    assert found["u2"] == pytest.approx(0.05, rel=1e-2)
    assert found["t"] == pytest.approx(100 * 1.125 * 0.025865 * 4 / 200 / 1.18, rel=1e-2)
    swapped = convergence.equivalent_pct_fs(second, first, 27.0)
    assert swapped["u1"] == pytest.approx(found["u1"]) and swapped["u2"] == pytest.approx(found["u2"])


def test_convergence_needs_equal_runs():
    with pytest.raises(ValueError):
        convergence.equivalent_pct_fs((np.zeros(3),) * 3, (np.zeros(2),) * 3, 27.0)


def test_calibration_sequence():
    print("osc for 10 cycles from cycle 20, two reset cycles, then the frame")
    changes, osc_on, osc_off, frame_on, stop = calibration.sequence(37, 10, 5)
    assert osc_on == pytest.approx(20.001e-6) and osc_off == pytest.approx(30.001e-6)
    assert frame_on == pytest.approx(32.001e-6) and stop == pytest.approx(37.501e-6)
    assert all(levels["trim0"] == 1 and levels["trim2"] == 1 and levels["trim5"] == 1
               and levels["trim1"] == 0 for _, levels in changes[1:])
    assert not any(levels[f"trim{bit}"] for bit in range(6) for levels in [changes[0][1]])
    assert [levels["osc"] for _, levels in changes] == [0, 1, 0, 0]
    assert [levels["frame"] for _, levels in changes] == [0, 0, 0, 1]


def test_common_mode_steps():
    print("a common mode rising 2 mV a cycle")
    time = np.linspace(0, 6e-6, 6001)
    level = 0.5 + 2e-3 * np.floor(time / 1e-6)
    common, steps = calibration.common_mode_steps(time, level, level, np.arange(5) * 1e-6)
    assert steps == pytest.approx(np.full(4, 2e-3), abs=1e-6)
    with pytest.raises(waveform.WaveformError):
        calibration.common_mode_steps(time, level, level, np.arange(7) * 1e-6)


def test_convergence_step_ignores_a_constant_offset():
    print("a constant u1 offset moves no charge; a 118 uV step does")
    u1 = np.array([0.1, -0.2, 0.05, 0.0])
    t = np.full(4, 200e-9)
    same = convergence.step_pct_fs((u1, u1, t), (u1 + 1e-3, u1, t))
    assert same == pytest.approx(0.0, abs=1e-9)
    moved = u1.copy()
    moved[2:] += 118e-6
    assert convergence.step_pct_fs((u1, u1, t), (moved, u1, t)) == pytest.approx(0.05, rel=1e-2)


def test_hand_header_carries_the_signoff_options():
    point = spice.corner() | {"header": None}
    assert ".option reltol=1e-4" in spice.header_lines(point)


def test_signoff_options_missing_fail(tmp_path):
    config = tmp_path / "golref.toml"
    config.write_text("[library]\ncells = []\n")
    with pytest.raises(spice.SimulationError):
        spice.signoff_options(config)


def test_frame_reused_only_when_newer_than_the_cells(tmp_path):
    print("an identical deck is reused until a circuit file is newer than its run")
    import os
    (tmp_path / "frame.sp").write_text("deck")
    done = tmp_path / "frame.txt"
    done.write_text("0 0\n")
    newest = max(path.stat().st_mtime for path in (spice.ROOT / "spice").glob("*.spice"))
    os.utime(done, (newest + 10, newest + 10))
    assert conversion.reusable(tmp_path, "deck")
    assert not conversion.reusable(tmp_path, "other deck")
    os.utime(done, (newest - 10, newest - 10))
    assert not conversion.reusable(tmp_path, "deck")
