"""Datasheet plots from a sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from golref import sndr  # noqa: E402

CORNERS = ["slow", "typical", "fast"]
COLOURS = {"slow": "tab:blue", "typical": "tab:green", "fast": "tab:red"}
DRIFT_LINE = re.compile(r"^code (\d+) at (-?[\d.]+) C: vref ([\d.]+) V")


def drift_points(log):
    """Vref_eq against temperature with the code calibrated at the first end that the deck ran."""
    points = []
    for line in Path(log).read_text(errors="replace").splitlines():
        match = DRIFT_LINE.match(line.strip())
        if match:
            points.append((int(match.group(1)), float(match.group(2)), float(match.group(3))))
    if len(points) < 3:
        raise ValueError(f"{log} holds fewer than three Vref_eq points")
    return points[:3]


def plot_drift(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        points = drift_points(run / "spec" / "drift" / corner / "run.log")
        temps = [temp for _, temp, _ in points]
        vrefs = [vref for _, _, vref in points]
        axes.plot(temps, vrefs, "o-", color=COLOURS[corner], label=f"{corner}, code {points[0][0]}")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Vref_eq (V)")
    axes.set_title("Vref_eq, code calibrated at -40 C and held", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "golref_vref_temperature.png")
    plt.close(figure)


def plot_trim(run, out):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        rows = np.loadtxt(run / "spec" / "trim_model" / corner / "t_table.txt", ndmin=2)
        if rows.shape != (64, 4):
            raise ValueError(f"the {corner} t table is not 64 rows of 4 columns")
        measured = rows[:, 3] == 1
        axes.plot(rows[:, 0], rows[:, 1], "-", color=COLOURS[corner], label=corner)
        axes.plot(rows[measured, 0], rows[measured, 1], "o", color=COLOURS[corner], markersize=4)
    axes.axhline(200, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("t, phi_dc width (ns)")
    axes.set_title("t against trim code (dots simulated)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "golref_t_code.png")
    plt.close(figure)


def plot_spectrum(run, out, corner="typical"):
    codes = np.loadtxt(run / "spec" / "sndr" / corner / "codes.txt")
    volts = sndr.to_volts(codes, 1.0)
    spectrum = np.abs(np.fft.rfft((volts - volts.mean()) * sndr.window(len(volts)))) ** 2
    spectrum_db = 10 * np.log10(spectrum / spectrum.max())
    frequency = np.arange(len(spectrum)) * sndr.SAMPLE_RATE_HZ / len(volts)
    found = sndr.sndr_db(volts, sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(frequency, spectrum_db, linewidth=0.7)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power (dB from the peak)")
    axes.set_title(f"Model, 0.6 V 500 Hz sine, {len(volts)} conversions, SNDR {found:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "golref_spectrum.png")
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="signoff's folder of the run, build/signoff/golref")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    for name, plot in (("drift", plot_drift), ("trim", plot_trim), ("spectrum", plot_spectrum)):
        print(f"plots: {name}", flush=True)
        plot(args.run, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
