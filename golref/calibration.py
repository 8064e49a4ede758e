"""Oscillator-mode cycles, then the first conversion cycles of a frame."""

import argparse
import sys
from pathlib import Path

import numpy as np

from golref import conversion, replay, spice, waveform

# Start as the frame does, once the common mode has settled from power-up
START_CYCLES = round(conversion.RELEASE / conversion.CYCLE)
CALIBRATION_CYCLES = 8
CONVERSION_CYCLES = 4
LIMIT_V = 1e-3
COLUMNS = ["clk", "iavdd", "vgp", "vgn"]
VECTORS = "v(clk) i(vavdd) v(xcore.xint1.vgp) v(xcore.xint1.vgn)"


def sequence(code, calibration=CALIBRATION_CYCLES, conversion_cycles=CONVERSION_CYCLES):
    """Controller outputs as the search leaves them: osc for some cycles, two reset cycles, a frame.

    Each change falls 1 ns after its clk rise, as in the controller replay. The code is set with
    osc, as the controller's search sets its first trial, and is 0 before.
    """
    trim = {f"trim{bit}": code >> bit & 1 for bit in range(6)}
    idle = trim | {"osc": 0, "clr": 1, "frame": 0, "cal_done": 0, "cal_error": 0}
    reset = idle | {f"trim{bit}": 0 for bit in range(6)}
    osc_on = START_CYCLES * 1000 + 1.0
    osc_off = osc_on + calibration * 1000
    frame_on = osc_off + conversion.RESET_CYCLES * 1000
    changes = [(1.0, reset), (osc_on, idle | {"osc": 1}), (osc_off, idle | {"cal_done": 1}),
               (frame_on, idle | {"cal_done": 1, "clr": 0, "frame": 1})]
    stop = frame_on + (conversion_cycles + 0.5) * 1000
    return changes, osc_on * 1e-9, osc_off * 1e-9, frame_on * 1e-9, stop * 1e-9


def deck(code, calibration=CALIBRATION_CYCLES, conversion_cycles=CONVERSION_CYCLES, reltol=conversion.RELTOL):
    changes, *_, stop = sequence(code, calibration, conversion_cycles)
    return conversion.converter_deck(
        "golref calibration then frame",
        f"controller outputs: oscillator mode at code {code}, then two reset cycles and a frame",
        changes, VECTORS, int(round(stop * 1e9)), reltol=reltol, output="calibration.txt")


def common_mode_steps(time, vgp, vgn, starts):
    """Virtual-ground common mode 5 ns before the end of each cycle, and its change a cycle."""
    ends = np.asarray(starts) + conversion.CYCLE - 5e-9
    if len(ends) < 2 or ends[-1] > time[-1]:
        raise waveform.WaveformError("the conversion cycles lie outside the run")
    common = waveform.sample(time, (vgp + vgn) / 2, ends)
    return common, np.diff(common)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=32, help="trim code held through both modes")
    parser.add_argument("--calibration", type=int, default=CALIBRATION_CYCLES, help="oscillator-mode cycles")
    parser.add_argument("--cycles", type=int, default=CONVERSION_CYCLES, help="conversion cycles")
    args = parser.parse_args(argv)
    point = spice.corner()
    folder = Path(point["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    print(f"calibration at {point['name']}: code {args.code}, {args.calibration} oscillator cycles, "
          f"{args.cycles} conversion cycles", flush=True)

    # Run both modes in one transient
    _, osc_on, osc_off, frame_on, _ = sequence(args.code, args.calibration, args.cycles)
    text = conversion.deck_with_point(point, deck(args.code, args.calibration, args.cycles))
    before = conversion.cpu_seconds()
    spice.run(text, folder, "calibration", timeout=48 * 3600)
    cpu = conversion.cpu_seconds() - before
    table = waveform.read_table(folder / "calibration.txt", COLUMNS)
    time = table["time"]
    print(f"calibration: {time[-1] * 1e6:.1f} us in {cpu:.0f} CPU s, {cpu / (time[-1] * 1e6):.2f} CPU s a us")

    # Compare the avdd draw in both modes
    draw = -table["iavdd"]
    start = osc_on - 1e-9
    calibration = waveform.mean_power(time, draw, 1.0, start, start + args.calibration * conversion.CYCLE)
    frame_start = frame_on - 1e-9
    converting = waveform.mean_power(time, draw, 1.0, frame_start, frame_start + args.cycles * conversion.CYCLE)
    print(f"calibration_avdd_ua = {calibration * 1e6:.3f}")
    print(f"conversion_avdd_ua = {converting * 1e6:.3f}")

    # Follow the virtual-ground common mode into the frame
    starts = frame_start + conversion.CYCLE * np.arange(-1, args.cycles)
    common, steps = common_mode_steps(time, table["vgp"], table["vgn"], starts)
    print("cycle common_mode_v step_mv")
    for index, level in enumerate(common):
        step = f"{steps[index - 1] * 1e3:.3f}" if index else "-"
        print(f"{index - 1} {level:.5f} {step}")
    worst = float(np.max(np.abs(steps)))
    print(f"vg_cm_step_mv = {worst * 1e3:.3f}")
    if worst > LIMIT_V:
        print(f"calibration failed: the common mode moves {worst * 1e3:.2f} mV in a conversion cycle, "
              f"above {LIMIT_V * 1e3:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, replay.ReplayError, waveform.WaveformError, OSError) as error:
        print(f"calibration failed: {error}", file=sys.stderr)
        sys.exit(1)
