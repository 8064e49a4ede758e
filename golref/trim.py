# golref trim bench

import re
import subprocess
import sys
import time
from pathlib import Path

from golref import spice

CELLS = ["golref_delay", "golref_phases", "golref_bias"]
TARGET_NS = 200.0
STDCELLS = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
CONTROLLER = spice.ROOT / "build" / "golref_ctrl.vvp"
RTL = spice.ROOT / "rtl" / "golref_ctrl.sv"
LOGIC = spice.ROOT / "spice" / "golref_logic.spice"

# Switch gate loads in pF: the DAC core's gates with a margin for the integrators
LOADS = {"dc": 0.2, "dc_b": 0.1, "pre_b": 0.2, "rp": 0.2, "rp_b": 0.1, "p1": 0.3, "p1b": 0.3,
         "p1a": 0.1, "p1ab": 0.1, "p2": 0.3, "p2b": 0.3, "xp": 0.1, "xpb": 0.1, "xn": 0.1,
         "xnb": 0.1}

PHASES = ("p1 p1b p1a p1ab p2 p2b pre_b rp rp_b dc dc_b xp xpb xn xnb")

# Controller timing in clk cycles (1 us) after rst_n rises at 3.3 us
RESET_US = 3.3
LOAD_SETTLED_US = 9.0
SEARCH_DONE_US = 521.0
OVERRIDE_SEGMENT_US = 10.0

# A 5 ns step limit moves t by 0.2 ns at most against 2 ns, a third of one search count.
STEP_LIMIT = "5n"

MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", re.M)


def parse_measures(text, names):
    """Named meas results from an ngspice log; a missing or failed one is an error."""
    found = {}
    for match in MEASURE.finditer(text):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    failed = [name for name in names if re.search(rf"measure\s+{name}\b.*failed|Error: measure\s+{name}\b",
                                                   text, re.I)]
    if missing or failed:
        raise spice.SimulationError(f"measures missing or failed: {', '.join(missing + failed)}")
    return {name: found[name.lower()] for name in names}


def code_from_levels(levels, supply):
    """Trim code from the six bit voltages, LSB first; a level between the rails is an error."""
    if len(levels) != 6:
        raise ValueError(f"expected 6 trim levels, got {len(levels)}")
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * supply:
            code |= 1 << bit
        elif level >= 0.2 * supply:
            raise ValueError(f"trim{bit} at {level:.3f} V is neither low nor high")
    return code


def pulse_width_ns(rise_s, fall_s):
    """Width of a high pulse from its 50% crossings, in ns."""
    width = (fall_s - rise_s) * 1e9
    if not 0 < width < 1000:
        raise ValueError(f"pulse width {width:.1f} ns is outside one clk cycle")
    return width


def check_controller():
    if not CONTROLLER.exists():
        raise spice.SimulationError(f"{CONTROLLER} is missing; build it with 'make rtl'")
    if CONTROLLER.stat().st_mtime < RTL.stat().st_mtime:
        raise spice.SimulationError(f"{CONTROLLER} is older than {RTL}; rebuild it with 'make rtl'")


def cell_lines(point):
    """Leaf cells and the kit standard cells that golref_logic's output buffers use."""
    lines = spice.netlist_lines(point, CELLS)
    text = ""
    if point["netlist"]:
        text = Path(point["netlist"]).read_text(errors="replace").lower()
        missing = [cell for cell in CELLS if f".subckt {cell} " not in text]
        if missing:
            raise spice.SimulationError(f"{', '.join(missing)} not in {point['netlist']}; "
                                        "list every cell of CELLS in the trim bench's cell key")
    if ".subckt sg13g2_" not in text:
        return [f".include {STDCELLS}"] + lines

    # signoff brings only the standard cells of the listed cells
    needed = set(re.findall(r"\bsg13g2_\w+", LOGIC.read_text().lower()))
    absent = sorted(cell for cell in needed if f".subckt {cell} " not in text)
    if absent:
        raise spice.SimulationError(f"standard cells of golref_logic not in the netlist: {', '.join(absent)}")
    return lines


def logic_lines(controller):
    # ngspice does not expand $ROOT, and a d_cosim that can't open its file runs on silently
    text = LOGIC.read_text().replace("$ROOT/build/golref_ctrl.vvp", str(controller))
    return text.splitlines()


def deck(point, title, sources, measures, stop_us, controller=CONTROLLER):
    vdd, dvdd = point["vdd"], point["dvdd"]
    lines = [f"* {title}"]
    lines += spice.header_lines(point)
    lines += cell_lines(point)
    lines += logic_lines(controller)
    lines += [
        "",
        "* supplies",
        f"Vavdd avdd 0 {vdd}",
        f"Vdvdd dvdd 0 {dvdd}",
        "",
        "* bench bias current",
        "Ibias avdd ibias 1u",
        "",
        "* clock and comparator decision through 1 kOhm, 2 ns edges",
        f"Vclk clk_s 0 pulse(0 {dvdd} 1u 2n 2n 498n 1u)",
        "Rclk clk_s clk 1k",
        f"Vbit bit_s 0 pulse(0 {dvdd} 1.6u 2n 2n 1u 2u)",
        "Rbit bit_s bit 1k",
    ]
    lines += sources
    lines += [
        "",
        "* blocks",
        "Xbias avdd 0 ibias ib_ota1 ib_ota2 ib_delay golref_bias",
        "Xdelay avdd 0 ib_delay tick osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b golref_delay",
        f"Xphases dvdd 0 clk bit osc done_a done_b {PHASES} tick golref_phases",
        "Xlogic dvdd 0 clk rst_n trim_load trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 trim_in5 tick",
        "+ trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error golref_logic",
        "",
        "* switch gate loads",
    ]
    lines += [f"Cload_{net} {net} 0 {load}p" for net, load in LOADS.items()]
    lines += [
        "",
        ".option method=trap xmu=0.4 reltol=1e-4 chgtol=1e-16",
        f".tran 1n {stop_us}u 0 {STEP_LIMIT}",
        ".save v(dc) v(tick) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(cal_done) v(cal_error)",
    ]
    lines += measures
    lines += [".end", ""]
    return "\n".join(lines)


def held(name, level):
    return [f"V{name} {name}_s 0 {level}", f"R{name} {name}_s {name} 1k"]


def width_measures(name, start_us, dvdd):
    half = dvdd / 2
    return [f".meas tran {name}_rise when v(dc)={half} rise=1 td={start_us}u",
            f".meas tran {name}_fall when v(dc)={half} fall=1 td={start_us}u"]


def code_measures(name, at_us):
    return [f".meas tran {name}_b{bit} find v(trim{bit}) at={at_us}u" for bit in range(6)]


def run_deck(text, folder, name, timeout=6 * 3600):
    """Run one deck like spice.run, but accept the co-simulation's time-reversal notes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, timeout=timeout)
    log = (folder / f"{name}.log").read_text(errors="replace")

    # The Icarus shim reports a time reversal when ngspice rejects a step that crossed a clk
    # edge by a picosecond or so. The controller only waits for ngspice to catch up, so the
    # note is dropped before the error check.
    checked = re.sub(r"Error: time reversal \([-+0-9.eE>]+\) in Icarus Shim VPI!", "", log)

    # Retry with a shorter step limit: a 'timestep too small' stop depends on the step sequence.
    for limit, shorter in ((f" 0 {STEP_LIMIT}\n", " 0 4n\n"), (" 0 4n\n", " 0 3n\n")):
        if re.search(r"Timestep too small", checked, re.I) and limit in text:
            print(f"trim: {name} stopped on a tiny step; rerunning with a {shorter.split()[1]} step limit",
                  flush=True)
            return run_deck(text.replace(limit, shorter), folder, name, timeout)
    if result.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|Timestep too small",
                                           checked, re.M | re.I):
        raise spice.SimulationError(f"ngspice failed in {folder / name}.sp; see {folder / name}.log")
    if "Unable to open input file" in log:
        raise spice.SimulationError(f"the controller did not load; see {folder / name}.log")
    return log


def search(point, folder, controller=CONTROLLER, done_us=SEARCH_DONE_US):
    """Co-simulated start-up search; returns the kept code and t at that code in ns."""
    dvdd = point["dvdd"]
    sources = ["", "* reset release and no override"]
    sources += [f"Vrst rst_s 0 pwl(0 0 {RESET_US}u 0 {RESET_US + 0.002}u {dvdd})", "Rrst rst_s rst_n 1k"]
    sources += held("trim_load", 0)
    for bit in range(6):
        sources += held(f"trim_in{bit}", 0)
    measures = width_measures("found", done_us + 0.9, dvdd) + code_measures("found", done_us + 1.5)
    measures += [f".meas tran done find v(cal_done) at={done_us + 1.5}u",
                 f".meas tran error find v(cal_error) at={done_us + 1.5}u"]
    text = deck(point, "golref trim search", sources, measures, done_us + 2, controller)
    print(f"trim: search at {point['name']}, {done_us + 2:.0f} us", flush=True)
    log = run_deck(text, folder, "search")
    names = ["found_rise", "found_fall", "done", "error"] + [f"found_b{bit}" for bit in range(6)]
    values = parse_measures(log, names)
    if values["error"] > dvdd / 2 or values["done"] < dvdd / 2:
        raise spice.SimulationError(f"search did not converge (cal_done {values['done']:.2f} V, "
                                    f"cal_error {values['error']:.2f} V)")
    code = code_from_levels([values[f"found_b{bit}"] for bit in range(6)], dvdd)
    return code, pulse_width_ns(values["found_rise"], values["found_fall"])


def loaded(point, folder, codes, controller=CONTROLLER):
    """t in ns at each code, loaded through trim_load, one reset segment a code."""
    dvdd = point["dvdd"]
    segment = OVERRIDE_SEGMENT_US
    reset = ["0 0"]
    for index in range(len(codes)):
        start = index * segment
        if index:
            reset += [f"{start}u {dvdd}", f"{start + 0.002}u 0"]
        reset += [f"{start + RESET_US}u 0", f"{start + RESET_US + 0.002}u {dvdd}"]
    sources = ["", "* one reset and override a code", f"Vrst rst_s 0 pwl({' '.join(reset)})",
               "Rrst rst_s rst_n 1k"]
    sources += held("trim_load", dvdd)
    for bit in range(6):
        steps = ["0 0"]
        for index, code in enumerate(codes):
            level = dvdd if code >> bit & 1 else 0
            steps += [f"{index * segment + 0.001}u {level}", f"{(index + 1) * segment}u {level}"]
        sources += [f"Vtrim_in{bit} trim_in{bit}_s 0 pwl({' '.join(steps)})",
                    f"Rtrim_in{bit} trim_in{bit}_s trim_in{bit} 1k"]
    measures = []
    for index in range(len(codes)):
        start = index * segment
        measures += width_measures(f"code{index}", start + LOAD_SETTLED_US - 0.1, dvdd)
        measures += code_measures(f"code{index}", start + LOAD_SETTLED_US - 0.1)
    text = deck(point, "golref trim override", sources, measures, len(codes) * segment, controller)
    print(f"trim: codes {', '.join(map(str, codes))} by override at {point['name']}", flush=True)
    log = run_deck(text, folder, "override")
    widths = {}
    for index, code in enumerate(codes):
        names = [f"code{index}_rise", f"code{index}_fall"] + [f"code{index}_b{bit}" for bit in range(6)]
        values = parse_measures(log, names)
        seen = code_from_levels([values[f"code{index}_b{bit}"] for bit in range(6)], dvdd)
        if seen != code:
            raise spice.SimulationError(f"code {code} was loaded but the trim outputs show {seen}")
        widths[code] = pulse_width_ns(values[f"code{index}_rise"], values[f"code{index}_fall"])
    return widths


def estimated_t_ns(code):
    return 40.0 + 5.0 * code


def sweep_deck(point, codes, osc_codes=None):
    """One-shot cycles at every code, then the oscillator at each of osc_codes (default: every code)."""
    vdd, dvdd = point["vdd"], point["dvdd"]
    half = dvdd / 2

    # one-shot cycles: the code changes 0.3 us before its clk rise
    steps = {bit: ["0 0"] for bit in range(6)}
    times = []
    for index, code in enumerate(codes):
        change = 0.7 + index
        for bit in range(6):
            level = dvdd if code >> bit & 1 else 0
            steps[bit] += [f"{change}u {level}", f"{change + 0.999}u {level}"]
        times.append(("shot", code, change + 0.2))
    osc_start = 0.7 + len(codes)

    # oscillator segments: three periods after each change, so one whole period is clean
    start = osc_start
    for code in codes if osc_codes is None else osc_codes:
        for bit in range(6):
            level = dvdd if code >> bit & 1 else 0
            steps[bit] += [f"{start + 0.001:.3f}u {level}"]
        length = 0.3 + 6 * estimated_t_ns(code) * 1.3e-3
        times.append(("osc", code, start))
        start += length
        for bit in range(6):
            level = dvdd if code >> bit & 1 else 0
            steps[bit] += [f"{start:.3f}u {level}"]
    stop = start

    lines = [f"* golref delay code sweep"]
    lines += spice.header_lines(point)
    lines += cell_lines(point)
    lines += ["", "* supplies", f"Vavdd avdd 0 {vdd}", f"Vdvdd dvdd 0 {dvdd}", "",
              "* bench bias current", "Ibias avdd ibias 1u", "",
              "* clock, decision, oscillator mode and code through 1 kOhm",
              f"Vclk clk_s 0 pulse(0 {dvdd} 1u 2n 2n 498n 1u)", "Rclk clk_s clk 1k",
              f"Vbit bit_s 0 pulse(0 {dvdd} 1.6u 2n 2n 1u 2u)", "Rbit bit_s bit 1k",
              f"Vosc osc_s 0 pwl(0 0 {osc_start}u 0 {osc_start + 0.002}u {dvdd})", "Rosc osc_s osc 1k"]
    for bit in range(6):
        lines += [f"Vtrim{bit} trim{bit}_s 0 pwl({' '.join(steps[bit])})", f"Rtrim{bit} trim{bit}_s trim{bit} 1k"]
    lines += ["", "* blocks",
              "Xbias avdd 0 ibias ib_ota1 ib_ota2 ib_delay golref_bias",
              "Xdelay avdd 0 ib_delay tick osc trim0 trim1 trim2 trim3 trim4 trim5 done_a done_b golref_delay",
              f"Xphases dvdd 0 clk bit osc done_a done_b {PHASES} tick golref_phases", "",
              "* switch gate loads"]
    lines += [f"Cload_{net} {net} 0 {load}p" for net, load in LOADS.items()]
    lines += ["", ".option method=trap xmu=0.4 reltol=1e-4 chgtol=1e-16", f".tran 1n {stop:.3f}u 0 {STEP_LIMIT}",
              ".save v(dc) v(tick) i(vavdd) i(vdvdd)",
              ".meas tran delay_current avg i(vavdd) from=2u to=3u",
              ".meas tran phases_current avg i(vdvdd) from=2u to=3u"]
    names = ["delay_current", "phases_current"]
    for mode, code, at in times:
        if mode == "shot":
            lines += [f".meas tran shot{code}_rise when v(dc)={half} rise=1 td={at:.3f}u",
                      f".meas tran shot{code}_fall when v(dc)={half} fall=1 td={at:.3f}u"]
            names += [f"shot{code}_rise", f"shot{code}_fall"]
        else:
            settle = at + 0.3 + 2 * estimated_t_ns(code) * 1.3e-3
            # In oscillator mode dc follows the clock, so the one-shots are timed at tick
            for edge in ("rise=1", "rise=2", "fall=1", "fall=2"):
                name = f"osc{code}_{edge.replace('=', '')}"
                lines += [f".meas tran {name} when v(tick)={half} {edge} td={settle:.3f}u"]
                names.append(name)
    lines += [".end", ""]
    return "\n".join(lines), names


def half_periods(values, code):
    """High and low times of tick over one oscillator period, in ns."""
    first, second = values[f"osc{code}_rise1"], values[f"osc{code}_rise2"]
    falls = [values[f"osc{code}_fall1"], values[f"osc{code}_fall2"]]
    inside = [fall for fall in falls if first < fall < second]
    if len(inside) != 1:
        raise ValueError(f"code {code}: no single dc fall inside one oscillator period")
    return (inside[0] - first) * 1e9, (second - inside[0]) * 1e9


def sweep(point, folder, codes, osc_codes=None):
    """Rows of code, one-shot t, high time, low time and half period minus t, in ns.

    Codes outside osc_codes (default: every code) get None for the oscillator columns.
    """
    osc_codes = list(codes) if osc_codes is None else list(osc_codes)
    text, names = sweep_deck(point, codes, osc_codes)
    print(f"trim: sweep of {len(codes)} codes, {len(osc_codes)} in oscillator mode, at {point['name']}",
          flush=True)
    log = run_deck(text, folder, "sweep")
    values = parse_measures(log, names)
    print(f"trim: one-shot mode supply currents, avdd {-values['delay_current'] * 1e6:.2f} uA, "
          f"dvdd {-values['phases_current'] * 1e6:.2f} uA", flush=True)
    rows = []
    for code in codes:
        t_ns = pulse_width_ns(values[f"shot{code}_rise"], values[f"shot{code}_fall"])
        if code not in osc_codes:
            rows.append((code, t_ns, None, None, None))
            continue
        high, low = half_periods(values, code)
        rows.append((code, t_ns, high, low, (high + low) / 2 - t_ns))
    return rows


def main():
    point = spice.corner()
    folder = Path(point["dir"])
    start = time.time()

    # sweep [FIRST LAST [STEP [OSC...]]]: the code sweep, printed as a table; codes after STEP
    # limit the oscillator mode to those codes
    if sys.argv[1:2] == ["sweep"]:
        bounds = [int(value) for value in sys.argv[2:5]] or [0, 63]
        first, last, step = (bounds + [1])[:3]
        codes = list(range(first, last + 1, step))
        osc_codes = [int(value) for value in sys.argv[5:]] or None
        try:
            rows = sweep(point, folder / f"sweep_{first}_{last}", codes, osc_codes)
        except (spice.SimulationError, ValueError) as problem:
            print(f"trim: failed: {problem}", file=sys.stderr)
            return 1
        print("code t_ns high_ns low_ns half_period_minus_t_ns")
        for row in rows:
            print(" ".join([str(row[0])] + ["-" if value is None else f"{value:.3f}" for value in row[1:]]))
        return 0
    try:
        check_controller()
        widths = loaded(point, folder / "override", [0, 63])
        print(f"trim: t(0) {widths[0]:.2f} ns, t(63) {widths[63]:.2f} ns", flush=True)
        code, t_ns = search(point, folder / "search")
    except (spice.SimulationError, ValueError) as problem:
        print(f"trim: failed: {problem}", file=sys.stderr)
        return 1
    print(f"trim: kept code {code}, t {t_ns:.2f} ns, {time.time() - start:.0f} s")
    print(f"trim_code = {code}")
    print(f"t_error_ns = {abs(t_ns - TARGET_NS):.3f}")
    print(f"t_lowest_ns = {widths[0]:.3f}")
    print(f"t_highest_ns = {widths[63]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
