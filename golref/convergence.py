"""Frame cycles at two tolerances: do u1, u2 and t agree?"""

import argparse
import sys
from pathlib import Path

import numpy as np

from golref import conversion, replay, spice, waveform

CYCLES = 20
TOLERANCES = (1e-4, 1e-5)
LIMIT_PCT_FS = 0.05
FS_V = 1.18

# Input-referred gains: C_IN/C_INT1 = 8/40 into u1, then C_S2/C_INT2 = 5/10 into u2
U1_GAIN = 8 / 40
U2_GAIN = U1_GAIN * 5 / 10

# Vref_eq moves with t through VBE_C alone: C_REF2/C_IN (9/8) times VT ln t
VBE_C_WEIGHT = 9 / 8
BOLTZMANN_OVER_Q = 8.617333e-5


def equivalent_pct_fs(first, second, temp_c):
    """Largest differences of u1, u2 and t between two runs, each in percent of FS at the input."""
    (u1_a, u2_a, t_a), (u1_b, u2_b, t_b) = first, second
    if not len(u1_a) == len(u1_b) == len(t_a) == len(t_b) > 0:
        raise ValueError("the runs hold different numbers of cycles")
    thermal = BOLTZMANN_OVER_Q * (temp_c + 273.15)
    return {
        "u1": 100 * float(np.max(np.abs(u1_a - u1_b))) / U1_GAIN / FS_V,
        "u2": 100 * float(np.max(np.abs(u2_a - u2_b))) / U2_GAIN / FS_V,
        "t": 100 * VBE_C_WEIGHT * thermal * float(np.max(np.abs(t_a - t_b) / t_b)) / FS_V,
    }


def step_pct_fs(first, second):
    """Largest difference of the u1 step a cycle, the charge that each cycle moves, in % of FS."""
    steps = [np.diff(run[0]) for run in (first, second)]
    return 100 * float(np.max(np.abs(steps[0] - steps[1]))) / U1_GAIN / FS_V


def states(point, folder, code, cycles, reltol):
    table, cpu = conversion.run_frame(point, folder, code, cycles=cycles, reltol=reltol, states=True,
                                      reuse=True)
    if cpu is not None:
        simulated = table["time"][-1] * 1e6
        print(f"convergence: reltol {reltol:g}, {simulated:.1f} us in {cpu:.0f} CPU s, "
              f"{cpu / simulated:.2f} CPU s a us", flush=True)
    return cycle_states(point, table, cycles)


def cycle_states(point, table, cycles):
    _, falls = waveform.frame_bits(table, point["dvdd"], cycles)
    return conversion.sample_states(table, falls - conversion.CYCLE / 2, point["dvdd"])


def saved_states(point, folder, cycles):
    """States of the first cycles of an earlier frame run that saved them."""
    columns = conversion.FRAME_COLUMNS + conversion.STATE_COLUMNS
    return cycle_states(point, waveform.read_table(Path(folder) / "frame.txt", columns), cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=32, help="trim code loaded in both runs")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="conversion cycles compared")
    parser.add_argument("--saved", nargs=2, metavar="FOLDER",
                        help="compare the first cycles of two earlier runs, at reltol 1e-4 and 1e-5")
    args = parser.parse_args(argv)
    point = spice.corner()
    folder = Path(point["dir"])
    print(f"convergence at {point['name']}: code {args.code}, {args.cycles} cycles, "
          f"reltol {' and '.join(f'{tol:g}' for tol in TOLERANCES)}", flush=True)

    # Run both tolerances
    if args.saved:
        runs = [saved_states(point, saved, args.cycles) for saved in args.saved]
    else:
        runs = [states(point, folder / f"reltol_{reltol:g}", args.code, args.cycles, reltol)
                for reltol in TOLERANCES]

    # Compare cycle by cycle
    (u1, u2, t), _ = runs
    for index in range(len(u1)):
        print(f"cycle {index}: u1 {u1[index] * 1e3:.4f} mV, u2 {u2[index] * 1e3:.4f} mV, "
              f"t {t[index] * 1e9:.3f} ns")
    found = equivalent_pct_fs(runs[0], runs[1], point["temp"])
    for name, value in found.items():
        print(f"{name}_delta_pct_fs = {value:.5f}")
    print(f"u1_step_delta_pct_fs = {step_pct_fs(runs[0], runs[1]):.5f}")
    worst = max(found.values())
    print(f"convergence: {'agree' if worst <= LIMIT_PCT_FS else 'DISAGREE'} within "
          f"{LIMIT_PCT_FS}% of FS (worst {worst:.5f}%)")
    return 0 if worst <= LIMIT_PCT_FS else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, replay.ReplayError, waveform.WaveformError, ValueError, OSError) as error:
        print(f"convergence failed: {error}", file=sys.stderr)
        sys.exit(1)
