# golref oscillator period

import sys
from pathlib import Path

import numpy as np

from golref import spice, waveform
from golref.trim import LOADS, PHASES, cell_lines

OSC_START_US = 0.5
RAMP_US = 0.1
SETTLE_PERIODS = 1
MEASURED_PERIODS = 2


def longest_period_ns(code):
    """A period longer than the slow corner's, so the run always holds enough edges."""
    return 2 * (60.0 + 7.0 * code)


def deck(point, code, step_ns=2):
    vdd, dvdd = point["vdd"], point["dvdd"]
    stop_us = OSC_START_US + 0.1 + (SETTLE_PERIODS + MEASURED_PERIODS + 0.5) * longest_period_ns(code) * 1e-3
    lines = [f"* golref oscillator at code {code}"]
    lines += spice.header_lines(point)
    lines += cell_lines(point)
    lines += [
        "",
        "* supplies ramped from 0 V",
        "* The operating point at full supply, with the latches undecided, failed at ss, 1.32 V and",
        "* -40 C, so the run powers up the blocks before the clock starts.",
        f"Vavdd avdd 0 pwl(0 0 {RAMP_US}u {vdd})",
        f"Vdvdd dvdd 0 pwl(0 0 {RAMP_US}u {dvdd})",
        "",
        "* bench bias current",
        "Ibias avdd ibias 1u",
        "",
        "* clock, decision and oscillator mode through 1 kOhm, 2 ns edges",
        f"Vclk clk_s 0 pulse(0 {dvdd} 0.2u 2n 2n 498n 1u)",
        "Rclk clk_s clk 1k",
        f"Vbit bit_s 0 pulse(0 {dvdd} 0.8u 2n 2n 1u 2u)",
        "Rbit bit_s bit 1k",
        f"Vosc osc_s 0 pwl(0 0 {OSC_START_US}u 0 {OSC_START_US + 0.002}u {dvdd})",
        "Rosc osc_s osc 1k",
        "",
        "* trim code",
    ]
    for bit in range(6):
        level = dvdd if code >> bit & 1 else 0
        lines += [f"Vtrim{bit} trim{bit}_s 0 pwl(0 0 {RAMP_US}u {level})", f"Rtrim{bit} trim{bit}_s trim{bit} 1k"]
    lines += [
        "",
        "* blocks",
        "Xbias avdd 0 ibias ib_ota1 ib_ota2 ib_delay golref_bias",
        "Xdelay avdd 0 ib_delay tick osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b golref_delay",
        f"Xphases dvdd 0 clk bit osc done_a done_b {PHASES} tick golref_phases",
        "",
        "* switch gate loads of the DAC core and the integrators",
    ]
    lines += [f"Cload_{net} {net} 0 {load}p" for net, load in LOADS.items()]
    lines += [
        "",
        "* Limit the step to 2 ns: longer steps move the one-shot trip by several ns.",
        ".options method=trap xmu=0.4 reltol=1e-4 chgtol=1e-16",
        ".save v(tick)",
        ".control",
        f"tran 1n {stop_us:.3f}u 0 {step_ns}n",
        "wrdata oscillator.txt v(tick)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def half_period(time, tick, supply, start):
    """Half the mean period of tick over MEASURED_PERIODS, after SETTLE_PERIODS from start."""
    threshold = supply / 2
    rising = waveform.falling_edges(time, -np.asarray(tick), -threshold)
    rising = rising[rising > start]
    needed = SETTLE_PERIODS + MEASURED_PERIODS + 1
    if len(rising) < needed:
        raise waveform.WaveformError(f"tick rose {len(rising)} times in oscillator mode, "
                                     f"a period needs {needed}")
    first, last = rising[SETTLE_PERIODS], rising[SETTLE_PERIODS + MEASURED_PERIODS]
    return (last - first) / MEASURED_PERIODS / 2


def run(point, code, folder):
    """t in ns at the given code: half the oscillator period."""
    if not 0 <= code <= 63:
        raise ValueError(f"trim code {code} is outside 0 to 63")
    folder = Path(folder)
    spice.run(deck(point, code), folder, "oscillator")
    table = waveform.read_table(folder / "oscillator.txt", ["tick"])
    return half_period(table["time"], table["tick"], point["dvdd"], OSC_START_US * 1e-6) * 1e9


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    point = spice.corner()
    codes = [int(value) for value in argv] or [32]
    for code in codes:
        folder = Path(point["dir"]) / f"oscillator_{code}"
        print(f"oscillator: code {code} at {point['name']}", flush=True)
        try:
            t_ns = run(point, code, folder)
        except (spice.SimulationError, waveform.WaveformError, ValueError) as problem:
            print(f"oscillator: failed: {problem}", file=sys.stderr)
            return 1
        print(f"code {code}: t_ns = {t_ns:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
