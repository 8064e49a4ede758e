"""C_REF1 sweep from one drift run."""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^code (\d+) at ([-+0-9.eE]+) C: vref ([-+0-9.eE]+) V, cm step ([-+0-9.eE]+) mV, "
                  r"cm ([-+0-9.eE]+) V, dvbe ([-+0-9.eE]+) V, vbe_c ([-+0-9.eE]+) V, t ([-+0-9.eE]+) ns$", re.M)
SPAN_C = 125.0


def points(text):
    """Rows of a drift log: code, temperature, Vref_eq, dVBE and VBE_C."""
    found = []
    for match in LINE.finditer(text):
        code, celsius, vref, _, _, dvbe, vbe_c, _ = match.groups()
        found.append({"code": int(code), "celsius": float(celsius), "vref": float(vref),
                      "dvbe": float(dvbe), "vbe_c": float(vbe_c)})
    if not found:
        raise ValueError("no drift rows in the log")
    return found


def box_drift(values):
    """Box-method drift in ppm/C over the -40 to 85 C range."""
    if len(values) < 2:
        raise ValueError("the box method needs at least two temperatures")
    mean = sum(values) / len(values)
    return (max(values) - min(values)) / (mean * SPAN_C) * 1e6


def scaled(row, units, units_run, ref2_units=9):
    """Vref_eq with C_REF1 at another number of units, from the run's own charges."""
    run = units_run * row["dvbe"] + ref2_units * row["vbe_c"]
    other = units * row["dvbe"] + ref2_units * row["vbe_c"]
    return row["vref"] * other / run


def sweep(rows, units_run, choices):
    """Drift for each number of C_REF1 units, the worse over the codes held in the run."""
    result = {}
    for units in choices:
        worst = None
        for code in sorted({row["code"] for row in rows}):
            values = [scaled(row, units, units_run) for row in rows if row["code"] == code]
            drift = box_drift(values)
            worst = drift if worst is None else max(worst, drift)
        result[units] = worst
    return result


if __name__ == "__main__":
    log, units_run = Path(sys.argv[1]), int(sys.argv[2])
    print(f"reading {log}")
    table = sweep(points(log.read_text()), units_run, range(units_run - 6, units_run + 7))
    for units, drift in table.items():
        print(f"{units} units: {drift:.1f} ppm/C")
