"""Icarus runs of the control logic bench and the controller's reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from golref import spice

CONTROLLER = spice.ROOT / "rtl" / "golref_ctrl.sv"
MODEL = spice.ROOT / "rtl" / "golref_model.sv"
BENCH = spice.ROOT / "benches" / "logic_bench.sv"
RESET_TEST = spice.ROOT / "benches" / "logic_reset_tb.sv"

# Typical t at codes 0 and 63 and the re-arm time that the half period adds
TYPICAL_T_NS = (42.45, 349.80)
REARM_NS = 0.8

# Nominal loop of a1 = 0.2 and Vref_eq = 1.18 V without noise
# No logic check judges the loop, but the model needs every line to start.
LOOP = {
    "input_gain": 0.2,
    "step_high_v": -0.236,
    "step_low_v": 0.236,
    "ota1_gain_db": 80.0,
    "ota2_gain_db": 80.0,
    "cvg_over_cint1": 2.1,
    "a2": 0.5,
    "comparator_offset_v": 0.0,
    "noise_input_v": 0.0,
    "noise_u1_v": 0.0,
    "noise_on": 0,
    "seed": 1,
}


class LogicError(RuntimeError):
    pass


def parse(text, name):
    """The count printed as 'NAME = N', which must appear exactly once."""
    lines = [line.strip() for line in text.splitlines() if line.split("=")[0].strip() == name]
    if not lines:
        raise LogicError(f"the bench printed no '{name} =' line")
    if len(lines) > 1:
        raise LogicError(f"the bench printed {len(lines)} '{name} =' lines")
    found = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"cannot read {lines[0]!r}")
    return int(found.group(1))


def parse_failures(text):
    """Failed checks, which must match the number of FAIL lines."""
    failures = parse(text, "failures")
    reported = sum(1 for line in text.splitlines() if line.startswith("FAIL:"))
    if reported != failures:
        raise LogicError(f"the bench counts {failures} failures but printed {reported} FAIL lines")
    return failures


def half_period_lines(first_ns=TYPICAL_T_NS[0], last_ns=TYPICAL_T_NS[1]):
    return [f"half_ns {code} {first_ns + (last_ns - first_ns) * code / 63 + REARM_NS:.4f}" for code in range(64)]


def write_params(folder):
    """The nominal loop and the typical half-period table, which the bench rewrites per check."""
    path = Path(folder) / "logic_bench.params"
    loop = [f"{name} {value}" for name, value in LOOP.items()]
    path.write_text("\n".join(loop + half_period_lines()) + "\n")
    return path


def simulate(sources, top, folder, count, plusargs=()):
    """Compile with iverilog, run vvp and echo its output as it comes; the whole output.

    The bench's own count line is held back, so that the caller prints the only one.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise LogicError(f"missing source {source}")
    binary = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode:
        raise LogicError(f"iverilog failed: {(build.stdout + build.stderr).strip()}")

    print(f"logic: running {top}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(binary), *plusargs], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=folder) as run:
        for line in run.stdout:
            if line.split("=")[0].strip() != count:
                print(line, end="", flush=True)
            lines.append(line)
    if run.returncode:
        raise LogicError(f"vvp ended with status {run.returncode}")
    return "".join(lines)


def bench(folder, model=MODEL):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = write_params(folder)
    text = simulate([CONTROLLER, model, BENCH], "logic_bench", folder, "failures", [f"+params={path}"])
    return parse_failures(text)


def reset(folder):
    text = simulate([CONTROLLER, RESET_TEST], "logic_reset_tb", folder, "unknown_outputs")
    return parse(text, "unknown_outputs")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m golref.logic")
    parser.add_argument("run", choices=["bench", "reset"])
    parser.add_argument("--model", type=Path, default=MODEL, help="real-number model source")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "logic"))
    try:
        if args.run == "bench":
            print(f"failures = {bench(folder, args.model)}", flush=True)
        else:
            print(f"unknown_outputs = {reset(folder)}", flush=True)
    except (LogicError, OSError) as problem:
        print(f"logic: {problem}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
