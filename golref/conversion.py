"""Conversion bench: trim code, reference, one frame on transistors, decode, power."""

import argparse
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from golref import blocks, decode, model, oscillator, replay, spice, waveform

VIN = 0.6
CYCLE = 1e-6
# Release 20 us after power-up, so that the virtual-ground common mode has settled before the
# first frame, as it has after calibration.
RELEASE = 20e-6
RESET_CYCLES = 2
FRAME_CYCLES = 256
RELTOL = 1e-4
QUIET_LIMIT_A = 1e-6
FRAME_DROP_LIMIT_V = 10e-3
CELLS = ["golref_dac_core", "golref_input_switch", "golref_ota1", "golref_ota2",
         "golref_comparator", "golref_delay", "golref_phases", "golref_bias", "golref_vcm"]
STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SEARCH_SOURCES = [spice.ROOT / "rtl" / "golref_ctrl.sv", spice.ROOT / "benches" / "ctrl_search_tb.sv"]

# dvdd is quiet from 250 ns to 450 ns after clk falls: phi2 and its delayed clocks have settled
QUIET_FROM = 0.25e-6
QUIET_TO = 0.45e-6

FRAME_COLUMNS = ["clk", "frame", "bit", "iavdd", "idvdd", "dvdd"]
FRAME_VECTORS = "v(clk) v(frame) v(bit) i(vavdd) i(vdvdd) v(dvdd)"
STATE_COLUMNS = ["u1p", "u1n", "u2p", "u2n", "dc"]
STATE_VECTORS = "v(xcore.u1p) v(xcore.u1n) v(xcore.u2p) v(xcore.u2n) v(xcore.dc)"


class SearchError(RuntimeError):
    pass


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def deck_with_point(point, body, cells=CELLS):
    """A signoff-style deck made runnable: corner header, leaf cells, and $ROOT resolved."""
    netlist = Path(point["netlist"]).read_text(errors="replace").lower() if point["netlist"] else ""
    cells_lines = spice.netlist_lines(point, cells)

    # signoff's netlist brings the kit cells of the listed blocks, a hand run reads the kit's file
    if ".subckt sg13g2_" in netlist:
        stdcells = "* standard cells come with the netlist"
    else:
        stdcells = f".include {STDCELLS}"
        if "$PDK_STDCELL" not in body:
            cells_lines = [stdcells] + cells_lines
    body = body.replace("$ROOT", str(spice.ROOT)).replace(".include $PDK_STDCELL", stdcells)
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    return "\n".join([title, *spice.header_lines(point), *cells_lines, *rest]) + "\n"


# Trim search

def run_search(table, folder):
    """One Icarus run of the controller against the table; ('need', code) or ('done', code)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "ctrl_search.vvp"
    if not binary.exists():
        build = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, SEARCH_SOURCES)],
                               capture_output=True, text=True)
        if build.returncode:
            raise SearchError(f"iverilog failed: {build.stderr.strip()}")
    path = folder / "half_periods.txt"
    path.write_text("".join(f"{code} {half:.4f}\n" for code, half in sorted(table.items())))
    run = subprocess.run(["vvp", "-n", str(binary), f"+table={path}"], capture_output=True, text=True)
    if run.returncode:
        raise SearchError(f"vvp failed: {(run.stdout + run.stderr).strip()}")
    return parse_search(run.stdout)


def parse_search(text):
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] == ["need"] and len(fields) == 2 and fields[1].isdigit():
            return "need", int(fields[1])
        if fields[:1] == ["done"] and len(fields) == 4:
            code, done, error = fields[1:]
            if not code.isdigit() or done != "1" or error != "0":
                raise SearchError(f"the search ended without a clean calibration: {line!r}")
            return "done", int(code)
        if fields[:1] == ["timeout"]:
            raise SearchError(f"the search never started a frame: {line!r}")
    raise SearchError("the controller bench printed no result")


def search(point, folder, measure=oscillator.run):
    """The code that the controller keeps, t at it in ns, and the codes it asked for in order."""
    folder = Path(folder)
    table = {}
    visited = []
    while len(visited) <= 64:
        state, code = run_search(table, folder)
        if state == "done":
            return code, table[code], visited
        print(f"search: code {code} asked for, running its oscillator", flush=True)
        table[code] = measure(point, code, folder / f"oscillator_{code}")
        visited.append(code)
        print(f"search: t({code}) = {table[code]:.3f} ns", flush=True)
    raise SearchError("the search asked for more codes than exist")


# Reference

def reference(point, code, folder, usage=None):
    """Vref_eq from the reference deck at the given trim code."""
    return reference_figures(point, code, folder, usage)["vref_v"]


def reference_figures(point, code, folder, usage=None):
    """Every figure that the reference deck prints at the given code (-1: its own search)."""
    text = (spice.ROOT / "benches" / "reference.sp").read_text()
    text, count = re.subn(r"(?im)^\.param\s+trim_code\s*=\s*\S+", f".param trim_code={code}", text)
    if count != 1:
        raise spice.SimulationError("benches/reference.sp has no single '.param trim_code' line")
    deck = deck_with_point(point, text)
    try:
        log = spice.run(deck, folder, "reference", usage=usage)
    except spice.SimulationError:
        # A stop on a tiny step depends on the step sequence, so the deck runs once more with
        # its measured transients held to 2 ns steps, which only adds accuracy.
        if "timestep too small" not in (Path(folder) / "reference.log").read_text(errors="replace").lower():
            raise
        limited, count = re.subn(r"(?m)^(\s*tran 50n \$&span)(\s+0\s+\S+)?\s*$", r"\1 0 2n", deck)
        if not count:
            raise
        print("reference: stopped on a tiny step, running again with a 2 ns step limit", flush=True)
        first = dict(usage or {})
        log = spice.run(limited, folder, "reference", usage=usage)
        if usage is not None:
            usage["cpu_s"] += first.get("cpu_s", 0.0)
    found = spice.figures(log)
    if "vref_v" not in found:
        raise spice.SimulationError("the reference deck printed no vref_v")
    return found


# Frame

def frame_stop(cycles):
    return RELEASE + (3 + RESET_CYCLES + cycles + 1) * CYCLE


def frame_deck(point, code, folder, vin=VIN, cycles=FRAME_CYCLES, reltol=RELTOL, states=False):
    """The whole converter from reset release, the controller's outputs replayed from its RTL."""
    stop_ns = int(round(frame_stop(cycles) * 1e9))
    changes = replay.parse(replay.simulate(code, int(RELEASE * 1e9), stop_ns, folder))
    vectors = FRAME_VECTORS + (" " + STATE_VECTORS if states else "")
    title = "golref one conversion"
    comment = "controller outputs, replayed from rtl/golref_ctrl.sv with trim_load and this code"
    return converter_deck(title, comment, changes, vectors, stop_ns, vin, reltol, "frame.txt")


def converter_deck(title, comment, changes, vectors, stop_ns, vin=VIN, reltol=RELTOL, output="frame.txt"):
    """The whole converter with the controller's outputs as sources through its own buffers."""
    sources = "\n".join(f"Vctl_{name} {name}_d 0 pwl({replay.pwl(changes, name, 'dvdd')})"
                        for name in replay.OUTPUTS)
    return f"""* {title}
.include $ROOT/spice/golref_int1.spice
.include $ROOT/spice/golref_int2.spice
.include $ROOT/spice/golref.spice
.include $ROOT/spice/golref_logic.spice
.include $PDK_STDCELL

* supplies ramped from 0 V through their wiring resistance
* The converter powers up in the run, because its operating point at full supply, with every
* latch and floating switched-capacitor node undecided, found no solution at slow.
Vavdd avdd_src 0 pwl(0 0 1u {{vdd}})
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 pwl(0 0 1u {{dvdd}})
Rdvdd dvdd_src dvdd 1

* differential input about avdd/2, 1 kohm sources
Vcm_in cm_src 0 pwl(0 0 1u {{vdd/2}})
Vdiff_p inp_src cm_src {vin / 2}
Vdiff_n cm_src inn_src {vin / 2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

* bench bias current and 1 MHz clock with 2 ns edges
Ibias avdd ibias 1u
Vclk clk_src 0 pulse(0 {{dvdd}} 0 2n 2n 498n 1u)
Rclk clk_src clk 50

* {comment}
{sources}

* controller output buffers
Xdrv dvdd 0 trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d osc_d clr_d frame_d cal_done_d cal_error_d
+ trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error golref_drivers

Xcore avdd dvdd 0 vinp vinn ibias clk bit tick trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b
+ golref_core

* next stage on the outputs, on a supply of its own
Vload load_vdd 0 pwl(0 0 1u {{dvdd}})
Xbit_load bit_buf bit load_vdd 0 sg13g2_inv_1
Xframe_load frame_buf frame load_vdd 0 sg13g2_inv_1

* Damped trapezoidal steps, as in the reference deck.
.options method=trap xmu=0.4 chgtol=1e-16 reltol={reltol:g}
.save {vectors}

* Steps of at most 5 ns, because after 50 ns steps through a quiet phi2 the first step at a clk
* rise failed down to the smallest step (at 34.0 us at typical); the limit costs about 2% CPU.
.control
tran 50n {stop_ns}n 0 5n
wrdata {output} {vectors}
.endc
.end
"""


def quiet_current(time, current, clk_falls):
    """Largest mean supply current over the quiet window after each clk fall."""
    means = []
    for fall in clk_falls:
        start, stop = fall + QUIET_FROM, fall + QUIET_TO
        if stop > time[-1]:
            break
        means.append(waveform.mean_power(time, current, 1.0, start, stop))
    if not means:
        raise waveform.WaveformError("no quiet window inside the frame")
    return max(means)


def frame_low_margin(time, frame, supply, vdd, start, stop):
    """Largest drop of frame below the supply between start and stop, in V."""
    if not start < stop <= time[-1]:
        raise waveform.WaveformError("the frame window lies outside the run")
    inside = (time >= start) & (time <= stop)
    if not inside.any():
        raise waveform.WaveformError("no sample of frame inside its window")
    if (frame[inside] < vdd / 2).any():
        raise waveform.WaveformError("frame is low inside its window")
    return float(np.max(supply[inside] - frame[inside]))


def sample_states(table, starts, supply):
    """u1, u2 and t of each cycle: u1 and u2 5 ns before the cycle ends, t as the dc pulse width."""
    time = table["time"]
    starts = np.asarray(starts)
    ends = starts + CYCLE
    if len(starts) == 0 or ends[-1] > time[-1]:
        raise waveform.WaveformError("the cycles to sample lie outside the run")
    u1 = waveform.sample(time, table["u1p"] - table["u1n"], ends - 5e-9)
    u2 = waveform.sample(time, table["u2p"] - table["u2n"], ends - 5e-9)
    falls = waveform.falling_edges(time, table["dc"], supply / 2)
    rises = waveform.falling_edges(time, -table["dc"], -supply / 2)
    widths = []
    for start, stop in zip(starts, ends):
        rise = rises[(rises > start) & (rises < stop)]
        fall = falls[(falls > start) & (falls < stop)]
        if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
            raise waveform.WaveformError(f"no single dc pulse in the cycle from {start * 1e6:.3f} us")
        widths.append(fall[0] - rise[0])
    return u1, u2, np.array(widths)


def reusable(folder, deck):
    """An earlier frame run with this deck text, newer than every circuit file that it includes."""
    folder = Path(folder)
    done, old = folder / "frame.txt", folder / "frame.sp"
    if not (done.exists() and old.exists() and old.read_text() == deck):
        return False

    # The deck names its subcircuits by path, so an edited cell leaves its text unchanged. The
    # controller's outputs are written into the deck, so an RTL change does change it.
    sources = (spice.ROOT / "spice").glob("*.spice")
    return all(done.stat().st_mtime > source.stat().st_mtime for source in sources)


def run_frame(point, folder, code, vin=VIN, cycles=FRAME_CYCLES, reltol=RELTOL, states=False, reuse=False):
    """Run the frame deck; the table and the CPU seconds (None when an identical run was reused)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = deck_with_point(point, frame_deck(point, code, folder, vin, cycles, reltol, states))
    columns = FRAME_COLUMNS + (STATE_COLUMNS if states else [])
    done = folder / "frame.txt"
    if reuse and reusable(folder, deck):
        print(f"frame: reusing the identical run in {folder}", flush=True)
        return waveform.read_table(done, columns), None
    done.unlink(missing_ok=True)
    usage = {}
    spice.run(deck, folder, "frame", timeout=48 * 3600, usage=usage)
    return waveform.read_table(done, columns), usage["cpu_s"]


def measure_frame(point, table, cycles):
    """Bits, power in uW, quiet dvdd current in A and frame's drop below dvdd in V."""
    bits, edges = waveform.frame_bits(table, point["dvdd"], cycles)
    start = edges[0] - CYCLE / 2
    stop = start + cycles * CYCLE

    # ngspice gives a source's current flowing into its positive node, so the supply draw is -i
    time = table["time"]
    power = (waveform.mean_power(time, -table["iavdd"], point["vdd"], start, stop)
             + waveform.mean_power(time, -table["idvdd"], point["dvdd"], start, stop))
    quiet = quiet_current(time, -table["idvdd"], edges)
    drop = frame_low_margin(time, table["frame"], table["dvdd"], point["dvdd"], start + 50e-9,
                            min(stop, time[-1]))
    return bits, power * 1e6, quiet, drop


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, help="skip the search and load this trim code")
    parser.add_argument("--cycles", type=int, default=FRAME_CYCLES,
                        help="stop the frame after this many conversion cycles")
    args = parser.parse_args(argv)
    if not 1 <= args.cycles <= FRAME_CYCLES:
        parser.error(f"--cycles must be 1 to {FRAME_CYCLES}")
    point = spice.corner()
    folder = Path(point["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    print(f"conversion at {point['name']}: {point['vdd']} V, {point['temp']} C", flush=True)

    # Find the code against the oscillator
    if args.code is None:
        before = cpu_seconds()
        code, t_ns, visited = search(point, folder / "search")
        print(f"search: kept code {code} after {len(visited)} codes ({' '.join(map(str, visited))}), "
              f"{cpu_seconds() - before:.0f} CPU s", flush=True)
    else:
        code = args.code
        t_ns = oscillator.run(point, code, folder / f"oscillator_{code}")
        visited = [code]
    print(f"trim_code = {code}")
    print(f"t_ns = {t_ns:.3f}")
    print(f"codes_visited = {len(visited)}", flush=True)

    # Read Vref_eq and convert side by side, each on its own core
    reference_usage = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        reading = pool.submit(reference_figures, point, code, folder / "reference", reference_usage)
        converting = pool.submit(run_frame, point, folder / "frame", code, cycles=args.cycles,
                                 states=args.cycles < FRAME_CYCLES, reuse=True)
        try:
            steps = reading.result()
            vref = steps["vref_v"]
            print(f"reference: {reference_usage['cpu_s']:.0f} CPU s", flush=True)
            print(f"vref_v = {vref:.6f}", flush=True)
        except spice.SimulationError as error:
            vref = steps = None
            print(f"conversion: the reference deck failed ({error}); the frame runs on", flush=True)
        table, cpu = converting.result()
    simulated_us = table["time"][-1] * 1e6
    if cpu is not None:
        print(f"frame: {args.cycles} cycles, {simulated_us:.1f} us in {cpu:.0f} CPU s")
        print(f"cpu_s_per_us = {cpu / simulated_us:.2f}", flush=True)
    bits, power_uw, quiet, drop = measure_frame(point, table, args.cycles)
    (folder / "frame" / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    print(f"quiet_dvdd_ua = {quiet * 1e6:.4f}")
    print(f"frame_drop_mv = {drop * 1e3:.3f}")
    print(f"power_uw = {power_uw:.3f}")
    failed = []
    if quiet > QUIET_LIMIT_A:
        failed.append(f"quiet dvdd current {quiet * 1e6:.3f} uA is above {QUIET_LIMIT_A * 1e6:g} uA")
    if drop > FRAME_DROP_LIMIT_V:
        failed.append(f"frame stays {drop * 1e3:.1f} mV below dvdd")
    if args.cycles < FRAME_CYCLES:
        print(f"conversion: stopped after {args.cycles} cycles, ones density {bits.mean():.4f}, no code")
    elif vref is None:
        print(f"code = {decode.code(bits)}")
        failed.append("no Vref_eq to compare the code with")
    else:
        measured = decode.code(bits)
        error = decode.error_pct_fs(measured, VIN, vref)
        print(f"code = {measured}")
        print(f"expected_code = {decode.expected_code(VIN, vref):.1f}")
        print(f"code_error_signed_pct_fs = {error:.4f}")
        print(f"error_pct_fs = {abs(error):.4f}", flush=True)

        # Convert the same input on the model, with this corner's block runs
        try:
            terms = blocks.measure(point, folder / "blocks")
            modelled = model.convert(folder / "model", model.loop_parameters(steps, terms), VIN, code)
            print(f"model_code = {modelled}")
            print(f"model_delta_pct_fs = {100.0 * abs(modelled - measured) / decode.HALF_SCALE:.4f}")
        except (spice.SimulationError, model.ModelError, KeyError) as problem:
            failed.append(f"the model gave no code: {problem}")
    for problem in failed:
        print(f"conversion failed: {problem}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, replay.ReplayError, waveform.WaveformError, decode.DecodeError,
            SearchError, OSError, subprocess.SubprocessError) as error:
        print(f"conversion failed: {error}", file=sys.stderr)
        sys.exit(1)
