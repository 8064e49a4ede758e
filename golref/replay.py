"""Controller outputs from an Icarus run, as PWL sources for a long transient."""

import subprocess
from pathlib import Path

from golref import spice

OUTPUTS = ["trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "osc", "clr", "frame",
           "cal_done", "cal_error"]
EDGE_NS = 0.2


class ReplayError(RuntimeError):
    pass


def simulate(code, release_ns, stop_ns, folder):
    """Run the controller RTL with trim_load and return its printed output changes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "ctrl_replay.vvp"
    sources = [spice.ROOT / "rtl" / "golref_ctrl.sv", spice.ROOT / "benches" / "ctrl_replay_tb.sv"]
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, sources)],
                           capture_output=True, text=True)
    if build.returncode:
        raise ReplayError(f"iverilog failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(binary), f"+code={code}", f"+release_ns={release_ns}",
                          f"+stop_ns={stop_ns}"], capture_output=True, text=True)
    if run.returncode:
        raise ReplayError(f"vvp failed: {run.stderr.strip()}")
    return run.stdout


def parse(text):
    """(time in ns, {output: level}) for each printed change, in order."""
    changes = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].isdigit():
            continue
        if len(fields) != 1 + len(OUTPUTS) or any(f not in ("0", "1") for f in fields[1:]):
            raise ReplayError(f"cannot read controller line: {line!r}")
        # Icarus prints times in ps with a 1 ps precision
        changes.append((int(fields[0]) / 1000.0, dict(zip(OUTPUTS, map(int, fields[1:])))))
    if not changes:
        raise ReplayError("the controller printed no output")
    times = [time for time, _ in changes]
    if times != sorted(times):
        raise ReplayError("controller changes are out of order")
    return changes


def pwl(changes, name, supply):
    """A PWL text for one output: each change is a ramp of EDGE_NS starting at the change."""
    points = []
    level = None
    for time, levels in changes:
        new = levels[name]
        if level is None:
            points.append((0.0, new))
        elif new != level:
            points.append((time, level))
            points.append((time + EDGE_NS, new))
        level = new
    return " ".join(f"{time:.4f}n {{{supply}*{value}}}" for time, value in points)
