"""Trim search on the model, from the delay generator's t table at one corner."""

import resource
import sys
from pathlib import Path

from golref import model, spice, trim, waveform

TARGET_NS = 200.0
BITS = 6
# Code 0, each bit alone, and code 63, which checks that the bits add
CODES = [0, 1, 2, 4, 8, 16, 32, 63]

# The loop is not judged by this bench, so the model converts with ideal steps.
IDEAL_LOOP = {"input_gain": 0.2, "step_high_v": -0.234, "step_low_v": 0.234, "ota1_gain_db": 80.0,
              "ota2_gain_db": 80.0, "cvg_over_cint1": model.CVG_OVER_CINT1, "a2": model.A2,
              "comparator_offset_v": 0.0, "noise_input_v": 0.0, "noise_u1_v": 0.0, "noise_on": 0,
              "seed": 1}


def table(measured):
    """Every code's value from code 0 and the codes of one bit each.

    Each bit switches its own rppd segment in or out of one string, and t is linear in the
    string's resistance, so a code's value is code 0's plus the step of each bit that it sets.
    Measured codes keep their measured value.
    """
    try:
        base = measured[0]
        steps = [measured[1 << bit] - base for bit in range(BITS)]
    except KeyError as missing:
        raise ValueError(f"no value at code {missing.args[0]}") from None
    values = {}
    for code in range(1 << BITS):
        values[code] = measured.get(code, base + sum(steps[bit] for bit in range(BITS) if code >> bit & 1))
    return values


def superposition_error(measured, code=63):
    """Measured minus the sum of code 0 and the single bits, at code."""
    without = {key: value for key, value in measured.items() if key in (0, 1, 2, 4, 8, 16, 32)}
    return measured[code] - table(without)[code]


def main():
    point = spice.corner()
    folder = Path(point["dir"])
    print(f"trim_model at {point['name']}: {point['vdd']} V, {point['temp']} C", flush=True)
    try:
        rows = trim.sweep(point, folder / "sweep", CODES)
        widths = {code: t_ns for code, t_ns, *_ in rows}
        halves = {code: (high + low) / 2 for code, _, high, low, _ in rows}
        for code, t_ns, high, low, gap in rows:
            print(f"code {code}: t {t_ns:.3f} ns, half period {(high + low) / 2:.3f} ns, "
                  f"gap {gap:.3f} ns", flush=True)
        print(f"superposition_t_error_ns = {superposition_error(widths):.3f}")
        print(f"superposition_half_error_ns = {superposition_error(halves):.3f}", flush=True)
        width_table, half_table = table(widths), table(halves)
        (folder / "t_table.txt").write_text("".join(
            f"{code} {width_table[code]:.3f} {half_table[code]:.3f} {int(code in widths)}\n"
            for code in range(64)))
        code, _ = model.run(folder / "model", IDEAL_LOOP, 0, half_ns=half_table)
        print(f"trim_model: the model's search kept code {code}", flush=True)

        # Measure phi_dc at the kept code, which the search never sees
        # The bits do not add exactly, because the comparator's delay falls as the ramp slows, so
        # the width comes from its own conversion-mode cycle unless the code was measured.
        if code in widths:
            t_ns = widths[code]
        else:
            t_ns = trim.sweep(point, folder / f"kept_{code}", [code], osc_codes=[])[0][1]
    except (spice.SimulationError, waveform.WaveformError, model.ModelError, ValueError) as problem:
        print(f"trim_model failed: {problem}", file=sys.stderr)
        return 1

    print(f"trim_code = {code}")
    print(f"table_half_period_ns = {half_table[code]:.3f}")
    print(f"table_t_ns = {width_table[code]:.3f}")
    print(f"t_ns = {t_ns:.3f}")
    print(f"t_error_ns = {abs(t_ns - TARGET_NS):.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
