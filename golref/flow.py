# golref controller flow

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LIBERTY_DIR = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

DESIGN = "golref_ctrl"
PLATFORM = "ihp-sg13g2"
THREADS = 2
DESIGN_FILES = ["flow/config.mk", "flow/constraint.sdc", "flow/make_tracks.tcl", "flow/fastroute.tcl",
                "rtl/golref_ctrl.sv"]
CORNER_SCRIPT = ROOT / "flow" / "corner.tcl"

# Supply in V and temperature in C that each timing corner should come nearest to
CORNERS = {"slow": (1.08, 125.0), "fast": (1.32, -40.0)}

LIBERTY_NAME = re.compile(r"^sg13g2_stdcell_(slow|fast|typ)_(\d+)p(\d+)V_(m?)(\d+)C\.lib$")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
DIE_AREA = re.compile(r"^DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", re.M)
DEF_UNITS = re.compile(r"^UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", re.M)
ROUTE_DRC = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")


class FlowError(RuntimeError):
    pass


def liberty_files(folder):
    """Process, supply and temperature of every standard-cell Liberty file in folder."""
    found = {}
    for path in sorted(Path(folder).glob("sg13g2_stdcell_*.lib")):
        match = LIBERTY_NAME.match(path.name)
        if not match:
            continue
        process, volts, millivolts, minus, degrees = match.groups()
        celsius = -float(degrees) if minus else float(degrees)
        found[path] = (process, float(f"{volts}.{millivolts}"), celsius)
    return found


def pick_liberty(files, process, volts, celsius):
    """The file of this process nearest in supply, then in temperature."""
    candidates = [(abs(supply - volts), abs(temperature - celsius), str(path), path)
                  for path, (kind, supply, temperature) in files.items() if kind == process]
    if not candidates:
        raise FlowError(f"no {process} standard-cell Liberty file")
    return min(candidates)[3]


def corner_liberty(folder=LIBERTY_DIR):
    files = liberty_files(folder)
    return {name: pick_liberty(files, name, volts, celsius) for name, (volts, celsius) in CORNERS.items()}


def drc_violations(path):
    """Violations in a detailed-route DRC report; an empty report is a clean route."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"DRC report {path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not re.match(r"^\s+(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"{path}:{number}: unexpected line '{line.strip()}'")
    return count


def antenna_violations(path):
    """Nets in an antenna report, which lists only the violating nets."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"antenna report {path} is missing")
    count = 0
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if re.match(r"^Net\s+(-\s+)?\S+", line):
            count += 1
        elif line.strip() and not re.match(r"^(\s|\[\d+\]|Number of|Total number|Warning:)", line):
            raise FlowError(f"{path}:{number}: unexpected line '{line.strip()}'")
    return count


def route_log_counts(path):
    """The final DRC and antenna net counts that the detailed-route log states."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"route log {path} is missing")
    text = path.read_text()
    drc = ROUTE_DRC.findall(text)
    antenna = ROUTE_ANTENNA.findall(text)
    if not drc or not antenna:
        raise FlowError(f"{path} states no final DRC or antenna count")
    return int(drc[-1]), int(antenna[-1])


def die_size_um(path):
    """Die width and height from a DEF header."""
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"DEF {path} is missing")
    text = path.read_text()
    area = DIE_AREA.search(text)
    units = DEF_UNITS.search(text)
    if not area or not units:
        raise FlowError(f"{path} gives no DIEAREA or UNITS")
    x0, y0, x1, y1 = (int(value) for value in area.groups())
    scale = int(units.group(1))
    if x1 <= x0 or y1 <= y0:
        raise FlowError(f"{path} has an empty die")
    return (x1 - x0) / scale, (y1 - y0) / scale


def timing_figures(text):
    """Cells and worst slacks printed by the corner script."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in ("clocks", "cells", "setup_slack_ns", "hold_slack_ns"):
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise FlowError(f"unreadable figure '{line.strip()}'") from None
    missing = {"clocks", "cells", "setup_slack_ns", "hold_slack_ns"} - figures.keys()
    if missing:
        raise FlowError(f"timing figures missing: {', '.join(sorted(missing))}")

    # An unconstrained design reports a slack of about 1e30
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(figures[name]) or abs(figures[name]) > 1e6:
            raise FlowError(f"{name} = {figures[name]} means no path was timed")
    if figures["clocks"] != 2:
        raise FlowError(f"expected the clocks clk and tick, found {figures['clocks']:.0f}")
    return figures


def worst_slacks(figures):
    """Worst setup and hold slack over the corners."""
    return {name: min(corner[name] for corner in figures.values())
            for name in ("setup_slack_ns", "hold_slack_ns")}


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not on PATH")
    return path


def prepare(work, liberty):
    """Copy the design and its flow settings into work/design."""
    design = work / "design"
    for folder in ("design", "logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    design.mkdir(parents=True)
    for name in DESIGN_FILES:
        shutil.copy(ROOT / name, design)
    (design / "corners.mk").write_text(
        "export CORNERS = slow fast\n"
        f"export SLOW_LIB_FILES = {liberty['slow']}\n"
        f"export FAST_LIB_FILES = {liberty['fast']}\n")
    return design / "config.mk"


def run_make(work, config, log):
    """Run the stock flow to a finished block, echoing each stage."""
    command = ["make", "--file", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={config}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}", f"OPENROAD_EXE={tool('openroad')}",
               f"OPENSTA_EXE={tool('sta')}", f"YOSYS_EXE={tool('yosys')}", "finish"]
    environment = dict(os.environ, FLOW_HOME=str(FLOW_HOME), OMP_NUM_THREADS=str(THREADS))

    # Run from the work folder, because the flow leaves scratch files in its current directory
    with open(log, "w") as output:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            output.write(line)
            if line.startswith("Running ") or line.startswith("Elapsed time"):
                print(f"flow: {line.rstrip()}", flush=True)
        process.wait()
    if process.returncode:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-30:])
        raise FlowError(f"the flow failed with exit code {process.returncode}, see {log}\n{tail}")


def time_corner(work, results, name, liberty):
    """One OpenSTA run on the routed netlist and its parasitics at one corner."""
    log = work / f"sta_{name}.log"
    environment = dict(os.environ, DESIGN_NAME=DESIGN, CORNER_LIBERTY=str(liberty),
                       CORNER_NETLIST=str(results / "6_final.v"), CORNER_SDC=str(results / "6_final.sdc"),
                       CORNER_SPEF=str(results / "6_final.spef"))
    for suffix in ("v", "sdc", "spef"):
        if not (results / f"6_final.{suffix}").is_file():
            raise FlowError(f"{results / f'6_final.{suffix}'} is missing")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-threads", "1", "-exit",
                             str(CORNER_SCRIPT)], cwd=work, env=environment, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise FlowError(f"OpenSTA failed at the {name} corner, see {log}")
    return timing_figures(result.stdout)


def main():
    start = time.monotonic()
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        liberty = corner_liberty()
        for name, path in liberty.items():
            print(f"flow: {name} corner {path.name}", flush=True)
        config = prepare(work, liberty)
        print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
        run_make(work, config, work / "flow.log")

        # Count the route's violations
        base = f"{PLATFORM}/{DESIGN}/base"
        reports, results, logs = work / "reports" / base, work / "results" / base, work / "logs" / base
        drc = drc_violations(reports / "5_route_drc.rpt")
        antenna = antenna_violations(reports / "drt_antennas.log")
        stated = route_log_counts(logs / "5_2_route.log")
        if stated != (drc, antenna):
            raise FlowError(f"the route log states {stated[0]} DRC and {stated[1]} antenna violations, "
                            f"the reports {drc} and {antenna}")
        width, height = die_size_um(results / "6_final.def")

        # Time each corner in its own run
        figures = {}
        for name, path in liberty.items():
            print(f"flow: timing the {name} corner", flush=True)
            figures[name] = time_corner(work, results, name, path)
    except FlowError as problem:
        print(f"flow: {problem}", file=sys.stderr)
        return 1

    print(f"cells = {figures['slow']['cells']:.0f}")
    print(f"die_width_um = {width:.2f}")
    print(f"die_height_um = {height:.2f}")
    for name in liberty:
        print(f"{name}_setup_slack_ns = {figures[name]['setup_slack_ns']:.3f}")
        print(f"{name}_hold_slack_ns = {figures[name]['hold_slack_ns']:.3f}")
    for name, value in worst_slacks(figures).items():
        print(f"{name} = {value:.3f}")
    print(f"violations = {drc + antenna}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {usage.ru_utime + usage.ru_stime:.0f} s CPU",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
