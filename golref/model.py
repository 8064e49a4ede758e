"""Real-number model runs in Icarus."""

import subprocess
from pathlib import Path

import numpy as np

from golref import decode, spice

SOURCES = [spice.ROOT / "rtl" / "golref_ctrl.sv", spice.ROOT / "rtl" / "golref_model.sv",
           spice.ROOT / "benches" / "model_tb.sv"]

# Capacitor ratios of the schematics
# The virtual ground of INT1 carries C_IN (0.8 pF), C_REF1 (6.5 pF), C_REF2 (0.9 pF) and about
# 0.2 pF of switches and wiring, against C_INT1 of 4.0 pF. INT2 samples on 0.5 pF into 1.0 pF.
CVG_OVER_CINT1 = (0.8 + 6.5 + 0.9 + 0.2) / 4.0
A2 = 0.5

LOOP_NAMES = ["input_gain", "step_high_v", "step_low_v", "ota1_gain_db", "ota2_gain_db",
              "cvg_over_cint1", "a2", "comparator_offset_v", "noise_input_v", "noise_u1_v",
              "noise_on", "seed"]


class ModelError(RuntimeError):
    pass


def loop_parameters(reference, blocks, noise=False, seed=1):
    """Model parameters from the reference deck's steps and the block runs.

    The reference charges are the deck's DAC step of either sign, so Vref_eq is exactly the
    deck's. The deck's single steps with the bit high and low differ by a few mV, but that
    difference comes from the cycle before and does not reach a converted code.
    """
    try:
        input_gain = reference["input_step"] / reference["vin_known"]
        dac_step = reference["dac_step"]
        noise_input = np.sqrt(blocks["noise_cin_v"] ** 2 + blocks["noise_dac_v"] ** 2
                              + blocks["noise_ota1_v"] ** 2)
        parameters = {
            "input_gain": input_gain,
            "step_high_v": -dac_step,
            "step_low_v": dac_step,
            "ota1_gain_db": blocks["ota1_gain_db"],
            "ota2_gain_db": blocks["ota2_gain_db"],
            "cvg_over_cint1": CVG_OVER_CINT1,
            "a2": A2,
            "comparator_offset_v": blocks["comparator_offset_mv"] * 1e-3,
            "noise_input_v": float(noise_input),
            "noise_u1_v": blocks["noise_int2_v"],
            "noise_on": 1 if noise else 0,
            "seed": seed,
        }
    except KeyError as missing:
        raise ModelError(f"no {missing.args[0]} for the model") from None
    if input_gain <= 0 or dac_step <= 0:
        raise ModelError("the reference steps do not give negative feedback")
    return parameters


def vref_v(parameters):
    """Vref_eq that the model's steps imply: half the DAC step over the input gain."""
    return (parameters["step_low_v"] - parameters["step_high_v"]) / 2 / parameters["input_gain"]


def write_parameters(path, parameters, half_ns=None):
    missing = [name for name in LOOP_NAMES if name not in parameters]
    if missing:
        raise ModelError(f"the model's parameters lack {', '.join(missing)}")
    lines = [f"{name} {parameters[name]:.10g}" for name in LOOP_NAMES]
    for code, value in sorted((half_ns or {}).items()):
        if not 0 <= code <= 63 or value <= 0:
            raise ModelError(f"bad half period {value} at code {code}")
        lines.append(f"half_ns {code} {value:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def build(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "model.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", str(binary),
                             *map(str, SOURCES)], capture_output=True, text=True)
    if result.returncode:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return binary


def parse(text, conversions):
    """The calibrated code and the bit arrays of each conversion."""
    code = None
    runs = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["timeout"]:
            raise ModelError(f"the model never finished its conversions: {line!r}")
        if fields[:1] == ["calibrated"]:
            if len(fields) != 3 or not fields[1].isdigit() or fields[2] not in ("0", "1"):
                raise ModelError(f"garbled calibration line {line!r}")
            if fields[2] == "1":
                raise ModelError(f"the model calibrated with cal_error high: {line!r}")
            code = int(fields[1])
        elif fields[:1] == ["bits"]:
            if len(fields) != 3 or int(fields[1]) != len(runs):
                raise ModelError(f"garbled bits line {line[:40]!r}")
            runs.append(decode.parse(fields[2]))
    if code is None:
        raise ModelError("the model printed no calibration")
    if len(runs) != conversions:
        raise ModelError(f"the model printed {len(runs)} of {conversions} conversions")
    return code, runs


def run(folder, parameters, conversions, half_ns=None, code=None, vin=0.0, amplitude=0.0,
        frequency=0.0):
    """Calibrate (or load code) and convert; the kept code and each conversion's bits."""
    folder = Path(folder)
    binary = build(folder)
    path = folder / "parameters.txt"
    write_parameters(path, parameters, half_ns)
    arguments = [f"+params={path}", f"+conversions={conversions}", f"+vin={vin:.9g}",
                 f"+amplitude={amplitude:.9g}", f"+frequency={frequency:.9g}"]
    if code is not None:
        arguments.append(f"+code={code}")
    result = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode or "FATAL" in result.stdout + result.stderr:
        raise ModelError(f"vvp failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return parse(result.stdout, conversions)


def convert(folder, parameters, vin, code):
    """The model's code for one conversion of a DC input with the trim code loaded."""
    _, runs = run(folder, parameters, 1, code=code, vin=vin)
    return decode.code(runs[0])
