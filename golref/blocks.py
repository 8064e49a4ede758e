# golref block figures

import math
import re
import sys
from pathlib import Path

import numpy as np

from golref import spice

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19

# capacitors of the loop, nominal
C_IN = 0.8e-12
C_REF1 = 6.5e-12
C_REF2 = 0.9e-12
C_INT1 = 4.0e-12
C_S2 = 0.5e-12
T_DISCHARGE = 200e-9

# npn13G2 forward ideality and its temperature coefficient, from the kit's VBIC card
NPN_NF = 1.018
NPN_TNF = 1.5e-4
NPN_TNOM = 27.0

# comparator search
SEARCH_SPAN_V = 6.4e-3
SEARCH_TRIALS = 11
RESOLUTION_V = 0.1e-3
PRIOR_V = 10e-3
TRIAL = re.compile(r"^trial (\d+) prior ([-+0-9]+) vd ([-+0-9.eE]+) bit ([-+0-9.eE]+)\s*$", re.M)

# noise sweep
NOISE_SWEEP = "dec 20 1k 1T"
LAST_DECADE_LIMIT = 0.01

PHASES = ["p1", "p1b", "p1a", "p1ab", "p2", "p2b", "pre_b", "rp", "rp_b", "dc", "dc_b",
          "xp", "xpb", "xn", "xnb", "clr", "clr_b"]


class MeasurementError(RuntimeError):
    pass


# Deck pieces

def virtual_ground_cm(vdd):
    """OTA1's input common mode, as the loop deck sets it."""
    return 0.35 + (vdd - 1.08) * 1.75


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / ELECTRON


def npn_ideality(celsius):
    return NPN_NF * (1 + NPN_TNF * (celsius - NPN_TNOM))


def discharge_current(capacitance, celsius, t=T_DISCHARGE):
    """Current of a diode-connected npn that has discharged a capacitor for t.

    C dV/dt = -Is exp(V / (NF VT)) gives I(t) = C NF VT / (t + t0), and t0, set by the precharge
    level, is a few ns at most, so I = C NF VT / t at the sampling instant.
    """
    return capacitance * npn_ideality(celsius) * thermal_voltage(celsius) / t


def ktc(capacitance, celsius):
    """rms voltage kT/C of one capacitor."""
    return math.sqrt(BOLTZMANN * (celsius + 273.15) / capacitance)


def noise_header(point):
    """Corner header for a .noise deck, which must not select KLU."""
    if point["header"]:
        text = Path(point["header"]).read_text(errors="replace")
        if re.search(r"\bklu\b", text, re.I):
            raise MeasurementError(f"{point['header']} selects KLU, which .noise does not support")
    return spice.header_lines(point) + [
        "* .noise fails under KLU, so the sparse solver is selected here",
        ".option sparse",
    ]


def held_phases(high, driven=()):
    """Phases held at DC through 1 kohm, those named in high at dvdd, except those driven elsewhere."""
    lines = []
    for name in PHASES:
        if name in driven:
            continue
        level = "{dvdd}" if name in high else "0"
        lines += [f"V{name} {name}_s 0 {level}", f"R{name} {name}_s {name} 1k"]
    return lines


def unit_plates(source, cell, instance, plus, minus):
    """Inner plate nodes of the cap_cmim units of a cell between plus and minus, as flattened names.

    A cap_cmim unit is its capacitor behind a 55 mohm series resistor, whose noise would
    otherwise stand as a white floor on the terminals up to tens of THz. A sampled charge is read
    on the inner node (1) of every unit instead.
    """
    source = Path(source)
    if not source.exists():
        raise MeasurementError(f"no netlist at {source}")
    text = source.read_text(errors="replace").lower()
    block = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S)
    if not block:
        raise MeasurementError(f"{source} holds no subcircuit {cell}")
    nodes = []
    for line in block.group(0).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].startswith("x") and fields[3] == "cap_cmim" \
                and fields[1:3] == [plus, minus]:
            nodes.append(f"{instance}.{fields[0]}.1")
    if not nodes:
        raise MeasurementError(f"{source}: no cap_cmim units of {cell} from {plus} to {minus}")
    return nodes


def core_netlist(point):
    return Path(point["netlist"]) if point["netlist"] else spice.ROOT / "spice" / "golref_dac_core.spice"


def plate_sum(nodes, minus):
    """Sum over units of inner plate minus the common plate, in unit voltages."""
    return "+".join(f"v({node})" for node in nodes) + f"-{len(nodes)}*v({minus})"


def continued(line, width=100):
    """A long element line split onto continuation lines."""
    pieces, current = [], ""
    for token in re.split(r"(?<=[+])", line):
        if current and len(current) + len(token) > width:
            pieces.append(current)
            current = "+ "
        current += token
    return pieces + [current]


def noise_lines(output, source, spectrum):
    """One .noise sweep whose output density is written to spectrum."""
    return [f"noise {output} {source} {NOISE_SWEEP}", "setplot previous", f"wrdata {spectrum} onoise_spectrum"]


# Log and spectrum reading

def read_trials(text, expected=SEARCH_TRIALS):
    """Comparator trials of a log by prior decision (-1 or 1): lists of (vd in V, bit in V)."""
    trials = {-1: [], 1: []}
    for _, prior, vd, bit in TRIAL.findall(text):
        if int(prior) not in trials:
            raise MeasurementError(f"a trial follows prior {prior}, -1 or 1 expected")
        trials[int(prior)].append((float(vd), float(bit)))
    for prior, found in trials.items():
        if len(found) != expected:
            raise MeasurementError(f"the log holds {len(found)} comparator trials after prior {prior}, "
                                   f"{expected} expected")
    return trials


def offset_from_trials(trials, supply, resolution=RESOLUTION_V):
    """Differential input at which the decision flips, from trials of (vd, bit voltage).

    bit high means the comparator saw a positive input, so the threshold lies below that vd.
    """
    highs, lows = [], []
    for vd, bit in trials:
        if not (math.isfinite(vd) and math.isfinite(bit)):
            raise MeasurementError(f"trial at {vd} V reads {bit} V")
        if bit > 0.8 * supply:
            highs.append(vd)
        elif bit < 0.2 * supply:
            lows.append(vd)
        else:
            raise MeasurementError(f"the bit is undecided at {bit:.3f} V for {vd * 1e3:.4f} mV")
    if not highs or not lows:
        raise MeasurementError("every trial decided the same way, so the offset is outside the search span")
    below, above = max(lows), min(highs)
    if below >= above:
        raise MeasurementError(f"the decision is not monotonic: low at {below * 1e3:.4f} mV, "
                               f"high at {above * 1e3:.4f} mV")
    if above - below > resolution:
        raise MeasurementError(f"the search ended {(above - below) * 1e3:.4f} mV wide")
    return (below + above) / 2, above - below


def read_spectrum(path):
    """Frequency and output noise density of a wrdata file."""
    path = Path(path)
    if not path.exists():
        raise MeasurementError(f"no noise spectrum at {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as problem:
        raise MeasurementError(f"{path} is not a noise spectrum: {problem}") from problem
    if table.shape[1] < 2:
        raise MeasurementError(f"{path} has {table.shape[1]} columns, 2 expected")
    return table[:, 0], table[:, 1]


def integrate_noise(frequency, density):
    """rms of a noise density in V/sqrt(Hz) over the sweep, and the last decade's share of its power.

    The power is integrated on ln f, where a power law is smooth, with S f as the integrand.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 3:
        raise MeasurementError("a noise spectrum needs at least three points of frequency and density")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise MeasurementError("the noise spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the noise frequencies must be positive and rising")
    if np.any(density < 0):
        raise MeasurementError("a noise density is negative")
    if frequency[-1] < 10 * frequency[0]:
        raise MeasurementError("the noise sweep spans less than a decade")

    # integrate the power on ln f
    log_frequency = np.log(frequency)
    integrand = density**2 * frequency
    steps = np.diff(log_frequency) * (integrand[1:] + integrand[:-1]) / 2
    cumulative = np.concatenate([[0.0], np.cumsum(steps)])
    total = cumulative[-1]
    if total <= 0:
        raise MeasurementError("the noise spectrum integrates to zero")

    # take the power below the last decade
    below = np.interp(log_frequency[-1] - math.log(10), log_frequency, cumulative)
    return math.sqrt(total), float((total - below) / total)


def noise_figure(folder, spectrum):
    """rms and last-decade share of one written spectrum, failing if it has not converged."""
    rms, last_decade = integrate_noise(*read_spectrum(Path(folder) / spectrum))
    rms, last_decade = float(rms), float(last_decade)
    if last_decade > LAST_DECADE_LIMIT:
        raise MeasurementError(f"{spectrum}: the last decade carries {last_decade:.1%} of the noise power, "
                               f"so the sweep has not converged")
    return rms, last_decade


def noise_figures(name, differential, side, ktc_differential, ktc_side, last_decade, cpu_s):
    return {
        f"noise_{name}_v": differential,
        f"noise_{name}_side_v": side,
        f"noise_{name}_ktc_v": ktc_differential,
        f"noise_{name}_ktc_side_v": ktc_side,
        f"noise_{name}_ktc_ratio": differential / ktc_differential,
        f"noise_{name}_last_decade_pct": 100 * last_decade,
        f"noise_{name}_cpu_s": cpu_s,
    }


def title_and_body(path):
    lines = Path(path).read_text().splitlines()
    return lines[0], lines[1:]


def run_deck(lines, folder, name):
    usage = {}
    log = spice.run("\n".join(lines) + "\n", folder, name, usage=usage)
    return log, usage["cpu_s"]


# OTA gains

def ota_gain(point, folder, amplifier):
    """Loaded DC differential gain in dB of one OTA in its integration phase, from its loop deck."""
    title, body = title_and_body(spice.ROOT / "benches" / f"{amplifier}_loop.sp")
    lines = [title, *spice.header_lines(point),
             *spice.netlist_lines(point, [f"golref_{amplifier}", "golref_bias", "golref_vcm"]), *body]
    log, cpu_s = run_deck(lines, Path(folder) / f"{amplifier}_gain", "loop")
    found = spice.figures(log)
    if "dc_gain_db" not in found:
        raise MeasurementError(f"{amplifier} loop deck printed no dc_gain_db")
    return {f"{amplifier}_gain_db": found["dc_gain_db"], f"{amplifier}_gain_cpu_s": cpu_s}


def ota1_gain(point, folder):
    return ota_gain(point, folder, "ota1")


def ota2_gain(point, folder):
    return ota_gain(point, folder, "ota2")


# Comparator offset

def comparator_deck(point):
    lines = ["* golref comparator offset", *spice.header_lines(point),
             *spice.netlist_lines(point, ["golref_comparator", "golref_vcm"])]
    lines += [
        "",
        "* Tighten the tolerances: at reltol 1e-4 the decision wanders for inputs up to 50 uV.",
        ".option reltol=1e-5 vntol=1e-8",
        "",
        "* supply and common mode",
        "Vavdd avdd 0 {vdd}",
        "Vvss vss 0 0",
        "Xvcm avdd vss vcm golref_vcm",
        "",
        "* drive both integrator outputs with vd about vcm, so (u1 + u2) / 2 = vd",
        "Vhalf half 0 pwl(0 0 1u 0)",
        "Bu1p u1p 0 V=v(vcm)+v(half)",
        "Bu1n u1n 0 V=v(vcm)-v(half)",
        "Bu2p u2p 0 V=v(vcm)+v(half)",
        "Bu2n u2n 0 V=v(vcm)-v(half)",
        "",
        "* clock two cycles through 1 kohm with 2 ns edges",
        "* The run starts in phi2. phi1 follows at 12.5 ns, ck rises 20 ns into phi1 and falls as phi2",
        "* starts. The first decision sets the output latch, and the second, read at 1.08 us, is the trial.",
        "Vp2 p2_s 0 pulse({dvdd} 0 10n 2n 2n 492n 1u)",
        "Vp2b p2b_s 0 pulse(0 {dvdd} 10n 2n 2n 492n 1u)",
        "Vp1 p1_s 0 pulse(0 {dvdd} 12.5n 2n 2n 486n 1u)",
        "Vp1b p1b_s 0 pulse({dvdd} 0 12.5n 2n 2n 486n 1u)",
        "Vck ck_s 0 pulse(0 {dvdd} 32.5n 2n 2n 470n 1u)",
    ]
    for name in ["p2", "p2b", "p1", "p1b", "ck"]:
        lines.append(f"R{name} {name}_s {name} 1k")
    lines += [
        "",
        "Xcmp avdd vss u1p u1n u2p u2n vcm p1 p1b p2 p2b ck bit bitb golref_comparator",
        "",
        "* Search once after a low decision and once after a high one.",
        "* Every trial's plot is destroyed, so the loop's vectors stay in the constants plot.",
        ".control",
        "foreach prior -1 1",
        f"  let low = -{SEARCH_SPAN_V}",
        f"  let high = {SEARCH_SPAN_V}",
        f"  let first = $prior * {PRIOR_V / 2}",
        "  let trial = 0",
        f"  while trial < {SEARCH_TRIALS}",
        "    let vd = (low + high) / 2",
        "    let half = vd / 2",
        "    alter @vhalf[pwl] = [ 0 $&first 250n $&first 252n $&half ]",
        "    tran 1n 1.09u 0 5n",
        "    meas tran decided find v(bit) at=1.08u",
        "    echo trial $&trial prior $prior vd $&vd bit $&decided",
        "    set decided = \"$&decided\"",
        "    destroy all",
        "",
        "    * narrow the span, a high bit putting the threshold below vd",
        f"    if $decided > {point['vdd'] / 2}",
        "      let high = vd",
        "    else",
        "      let low = vd",
        "    end",
        "    let trial = trial + 1",
        "  end",
        "end",
        ".endc",
        ".end",
    ]
    return lines


def comparator_offset(point, folder):
    """Differential (u1 + u2) / 2 at which the comparator's decision flips, in mV.

    The figure is the mean of the searches after a low and after a high decision.
    """
    log, cpu_s = run_deck(comparator_deck(point), Path(folder) / "comparator", "comparator")
    trials = read_trials(log)
    after_low, width_low = offset_from_trials(trials[-1], point["vdd"])
    after_high, width_high = offset_from_trials(trials[1], point["vdd"])
    return {
        "comparator_offset_mv": (after_low + after_high) / 2 * 1e3,
        "comparator_offset_after_low_mv": after_low * 1e3,
        "comparator_offset_after_high_mv": after_high * 1e3,
        "comparator_resolution_mv": max(width_low, width_high) * 1e3,
        "comparator_cpu_s": cpu_s,
    }


# Sampled noise
# ngspice has no periodic noise analysis, so every noise term is an estimate: the circuit is held
# in the phase that ends with the sample, and its stationary noise is integrated from 1 kHz up.

def cin_noise_deck(point):
    units_p = unit_plates(core_netlist(point), "golref_dac_core", "xdac", "rinp", "cinp")
    units_n = unit_plates(core_netlist(point), "golref_dac_core", "xdac", "rinn", "cinn")
    lines = ["* golref C_IN sampled noise", *noise_header(point),
             *spice.netlist_lines(point, ["golref_input_switch", "golref_dac_core"])]
    lines += [
        "",
        "* supply, input at its common mode, virtual grounds at their common mode",
        f".param vgcm={virtual_ground_cm(point['vdd'])}",
        "Vavdd avdd 0 {vdd}",
        "Vvss vss 0 0",
        "Vinp vinp 0 dc {vdd/2} ac 1",
        "Vinn vinn 0 {vdd/2}",
        "Vvgp vgp 0 {vgcm}",
        "Vvgn vgn 0 {vgcm}",
        "",
        "* hold phi1 after phi_dc, C_IN's right plates on vss",
        "* p1 rises at 300 ns in the transient and is high for .noise.",
        *held_phases({"p1a", "p2b", "pre_b", "xpb", "xnb"}, driven={"p1", "p1b"}),
        "Vp1 p1_s 0 dc {dvdd} pwl(0 0 300n 0 302n {dvdd})",
        "Vp1b p1b_s 0 dc 0 pwl(0 {dvdd} 300n {dvdd} 302n 0)",
        "Rp1 p1_s p1 1k",
        "Rp1b p1b_s p1b 1k",
        "",
        "XSP avdd vss vinp cinp p1 p1b golref_input_switch",
        "XSN avdd vss vinn cinn p1 p1b golref_input_switch",
        "XDAC avdd vss cinp cinn vgp vgn p1a p2 p2b pre_b rp dc xp xpb xn xnb golref_dac_core",
        "",
        "* hold the bootstrapped gates for .noise",
        "* The bootstrap capacitor has no charge at DC, so the gates are forced to the level that the",
        "* transient reaches at the end of phi1, through resistors that are open in the transient.",
        "Vgatep gatep 0 0",
        "Vgaten gaten 0 0",
        "Rgatep xsp.gate gatep 1e15",
        "Rgaten xsn.gate gaten 1e15",
        "",
        "* sense the sample on C_IN's units, right plate against left",
        *continued(f"Bsidep sidep 0 V=({plate_sum(units_p, 'cinp')})/{len(units_p)}"),
        *continued(f"Bsiden siden 0 V=({plate_sum(units_n, 'cinn')})/{len(units_n)}"),
        "",
        ".control",
        "tran 1n 780n 0 2n",
        "meas tran gate_p find v(xsp.gate) at=778n",
        "meas tran gate_n find v(xsn.gate) at=778n",
        "echo input_switch_gate_v = $&gate_p",
        "alter vgatep dc = $&gate_p",
        "alter vgaten dc = $&gate_n",
        "alter rgatep = 1e-3",
        "alter rgaten = 1e-3",
        *noise_lines("v(sidep)", "vinp", "side.txt"),
        *noise_lines("v(sidep,siden)", "vinp", "differential.txt"),
        ".endc",
        ".end",
    ]
    return lines


def cin_noise(point, folder):
    """Estimate of the noise sampled on C_IN at the end of phi1, in V, per side and differential."""
    folder = Path(folder) / "cin_noise"
    log, cpu_s = run_deck(cin_noise_deck(point), folder, "cin_noise")
    gate = spice.figures(log).get("input_switch_gate_v")
    if gate is None:
        raise MeasurementError("the C_IN deck printed no gate voltage")
    side, _ = noise_figure(folder, "side.txt")
    differential, last_decade = noise_figure(folder, "differential.txt")
    celsius = point["temp"]
    found = noise_figures("cin", differential, side, math.sqrt(2) * ktc(C_IN, celsius), ktc(C_IN, celsius),
                          last_decade, cpu_s)
    found["input_switch_gate_v"] = gate
    return found


def dac_noise_deck(point):
    celsius = point["temp"]
    netlist = core_netlist(point)
    ref1_a = unit_plates(netlist, "golref_dac_core", "xdac", "righta", "lefta")
    ref2_a = unit_plates(netlist, "golref_dac_core", "xdac", "righta", "leftc")
    ref1_b = unit_plates(netlist, "golref_dac_core", "xdac", "rightb", "leftb")
    ref2_b = unit_plates(netlist, "golref_dac_core", "xdac", "rightb", "leftz")
    cin = unit_plates(netlist, "golref_dac_core", "xdac", "rinp", "cinp")
    lines = ["* golref reference sampled noise", *noise_header(point),
             *spice.netlist_lines(point, ["golref_dac_core"])]
    lines += [
        "",
        "* supply, C_IN's left plates and the virtual grounds at their common modes",
        f".param vgcm={virtual_ground_cm(point['vdd'])}",
        "Vavdd avdd 0 {vdd}",
        "Vvss vss 0 0",
        "Vcinp cinp 0 {vdd/2}",
        "Vcinn cinn 0 {vdd/2}",
        "Vvgp vgp 0 {vgcm}",
        "Vvgn vgn 0 {vgcm}",
        "",
        "* hold the end of phi_dc, right plates on vss and emitter switches on",
        *held_phases({"p1a", "p2b", "pre_b", "rp", "dc", "xpb", "xnb"}),
        "",
        "XDAC avdd vss cinp cinn vgp vgn p1a p2 p2b pre_b rp dc xp xpb xn xnb golref_dac_core",
        "",
        "* bias each diode at the current it carries when the right plates open",
        "* The sources are ideal, so only the diodes and switches set the plates' noise.",
        f"Ia avdd xdac.lefta dc {discharge_current(C_REF1, celsius):.6e} ac 1",
        f"Ib avdd xdac.leftb {discharge_current(C_REF1, celsius):.6e}",
        f"Ic avdd xdac.leftc {discharge_current(C_REF2, celsius):.6e}",
        "",
        "* sense each right plate's charge over C_IN, in 0.1 pF units",
        "* A collects C_REF1 on npn A and C_REF2 on npn C, B collects C_REF1 on npn B and C_REF2 on vss.",
        *continued(f"Bqa qa 0 V=({plate_sum(ref1_a, 'xdac.lefta')}+{plate_sum(ref2_a, 'xdac.leftc')})/{len(cin)}"),
        *continued(f"Bqb qb 0 V=({plate_sum(ref1_b, 'xdac.leftb')}+{plate_sum(ref2_b, 'xdac.leftz')})/{len(cin)}"),
        "",
        ".control",
        *noise_lines("v(qa)", "ia", "side_a.txt"),
        *noise_lines("v(qb)", "ia", "side_b.txt"),
        *noise_lines("v(qa,qb)", "ia", "differential.txt"),
        ".endc",
        ".end",
    ]
    return lines


def dac_noise(point, folder):
    """Estimate of the reference's sampled noise referred to the input, in V.

    Each side is q / C_IN, q being the charge on its right plate when the plates open at the end of
    phi_dc, and the differential figure is (qa - qb) / C_IN.
    """
    folder = Path(folder) / "dac_noise"
    _, cpu_s = run_deck(dac_noise_deck(point), folder, "dac_noise")
    side_a, _ = noise_figure(folder, "side_a.txt")
    side_b, _ = noise_figure(folder, "side_b.txt")
    differential, last_decade = noise_figure(folder, "differential.txt")
    celsius = point["temp"]
    ktc_side = ktc(C_REF1 + C_REF2, celsius) * (C_REF1 + C_REF2) / C_IN
    found = noise_figures("dac", differential, side_a, math.sqrt(2) * ktc_side, ktc_side, last_decade, cpu_s)
    found["noise_dac_side_b_v"] = side_b
    found["dac_bias_ref1_ua"] = discharge_current(C_REF1, celsius) * 1e6
    found["dac_bias_ref2_ua"] = discharge_current(C_REF2, celsius) * 1e6
    return found


def int2_noise_deck(point):
    level = spice.ROOT / "spice" / "golref_int2.spice"
    units_p = unit_plates(level, "golref_int2", "xint2", "slp", "srp")
    units_n = unit_plates(level, "golref_int2", "xint2", "sln", "srn")
    lines = ["* golref INT2 sampled noise", *noise_header(point),
             *spice.netlist_lines(point, ["golref_ota2", "golref_bias", "golref_vcm"]),
             f".include {level}"]
    lines += [
        "",
        "* supply, bias and common mode",
        "Vavdd avdd 0 {vdd}",
        "Vvss vss 0 0",
        "Iin avdd ibias 1u",
        "Xbias avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias",
        "Xvcm avdd vss vcm golref_vcm",
        "",
        "* drive u1 from noiseless sources at avdd/2",
        "Vu1p u1p 0 dc {vdd/2} ac 1",
        "Vu1n u1n 0 {vdd/2}",
        "",
        "* hold phi1, sampling switches on",
        "* clr is high only to give OTA2 a DC point, which the sampling path does not see.",
        *held_phases({"p1", "p1a", "p2b", "clr"}),
        "",
        "Xint2 avdd vss u1p u1n u2p u2n ib_ota2 vcm p1 p1b p1a p1ab p2 p2b clr clr_b golref_int2",
        "",
        "* sense the sample on the units, u1 plate against vcm plate",
        *continued(f"Bsidep sidep 0 V=({plate_sum(units_p, 'xint2.srp')})/{len(units_p)}"),
        *continued(f"Bsiden siden 0 V=({plate_sum(units_n, 'xint2.srn')})/{len(units_n)}"),
        "",
        ".control",
        *noise_lines("v(sidep)", "vu1p", "side.txt"),
        *noise_lines("v(sidep,siden)", "vu1p", "differential.txt"),
        ".endc",
        ".end",
    ]
    return lines


def int2_noise(point, folder):
    """Estimate of the noise sampled on INT2's sampling capacitors in phi1, referred to u1, in V."""
    folder = Path(folder) / "int2_noise"
    _, cpu_s = run_deck(int2_noise_deck(point), folder, "int2_noise")
    side, _ = noise_figure(folder, "side.txt")
    differential, last_decade = noise_figure(folder, "differential.txt")
    celsius = point["temp"]
    return noise_figures("int2", differential, side, math.sqrt(2) * ktc(C_S2, celsius), ktc(C_S2, celsius),
                         last_decade, cpu_s)


def ota1_noise_deck(point):
    lines = ["* golref OTA1 integration noise", *noise_header(point),
             *spice.netlist_lines(point, ["golref_ota1", "golref_bias", "golref_vcm"])]
    lines += [
        "",
        "* supply, bias and common mode",
        f".param vgcm={virtual_ground_cm(point['vdd'])}",
        "Vavdd avdd 0 {vdd}",
        "Vvss vss 0 0",
        "Iin avdd ibias 1u",
        "Xbias avdd vss ibias ib_ota1 ib_ota2 ib_delay golref_bias",
        "Xvcm avdd vss vcm golref_vcm",
        "",
        "* hold phi2",
        *held_phases({"p1b", "p2"}),
        "",
        "Xota avdd vss ib_ota1 vgp vgn outp outn vcm p1 p1b p2 p2b golref_ota1",
        "",
        "* integrate on C_INT1, 4.0 pF a side",
        "XCIP outp vgn cap_cmim w=51.6u l=51.6u",
        "XCIN outn vgp cap_cmim w=51.6u l=51.6u",
        "",
        "* load each virtual ground with C_IN, C_REF1 and C_REF2 (7.7 pF) and 0.2 pF of switches and wiring",
        "XCGP vgp vss cap_cmim w=71.6u l=71.6u",
        "XCGN vgn vss cap_cmim w=71.6u l=71.6u",
        "XWGP vgp vss cap_cmim w=11.5u l=11.5u",
        "XWGN vgn vss cap_cmim w=11.5u l=11.5u",
        "",
        "* load the outputs with the INT2 sampling capacitors and the comparator sum",
        "XCSP outp vss cap_cmim w=18.2u l=18.2u",
        "XCSN outn vss cap_cmim w=18.2u l=18.2u",
        "XCYP outp vss cap_cmim w=8.12u l=8.12u",
        "XCYN outn vss cap_cmim w=8.12u l=8.12u",
        "",
        "* set both common modes at DC, as the loop deck does",
        "* The inductors are open over the whole noise sweep.",
        "Vvgc vgc 0 dc {vgcm} ac 1",
        "Lgp vgp vgc 1e9",
        "Lgn vgn vgc 1e9",
        "Bsrv srv 0 V=max(0,min(vdd,v(xota.rn)+20*((v(outp)+v(outn))/2-v(vcm))))",
        "Lsrv xota.cmfb srv 1e12",
        "",
        "* sense the charge on C_INT1 over C_IN, on the capacitors' inner plates",
        f"Bside side 0 V={C_INT1 / C_IN:g}*(v(xcip.1)-v(vgn))",
        f"Bcharge charge 0 V={C_INT1 / C_IN:g}*((v(xcip.1)-v(vgn))-(v(xcin.1)-v(vgp)))",
        "",
        ".control",
        *noise_lines("v(side)", "vvgc", "side.txt"),
        *noise_lines("v(charge)", "vvgc", "differential.txt"),
        ".endc",
        ".end",
    ]
    return lines


def ota1_noise(point, folder):
    """Estimate of OTA1's noise in phi2 referred to the input, in V.

    The figure is the charge that the noise leaves on C_INT1, C_INT1 (v_out - v_vg), over C_IN.
    Per side it also carries the common-mode noise, which the differential figure rejects.
    """
    folder = Path(folder) / "ota1_noise"
    _, cpu_s = run_deck(ota1_noise_deck(point), folder, "ota1_noise")
    side, _ = noise_figure(folder, "side.txt")
    differential, last_decade = noise_figure(folder, "differential.txt")
    celsius = point["temp"]
    return noise_figures("ota1", differential, side, math.sqrt(2) * ktc(C_IN, celsius), ktc(C_IN, celsius),
                         last_decade, cpu_s)


# All figures

BLOCKS = [
    ("OTA1 gain", ota1_gain),
    ("OTA2 gain", ota2_gain),
    ("comparator offset", comparator_offset),
    ("C_IN noise", cin_noise),
    ("reference noise", dac_noise),
    ("INT2 noise", int2_noise),
    ("OTA1 noise", ota1_noise),
]


def measure(point, folder, report=None):
    """Every block figure at one corner, each run in its own folder below folder."""
    found = {}
    for label, block in BLOCKS:
        if report:
            report(f"blocks: {label} at {point['name']}")
        found.update(block(point, folder))
    return found


def main():
    point = spice.corner()
    folder = Path(point["dir"]) / "blocks"
    try:
        found = measure(point, folder, report=lambda text: print(text, flush=True))
    except (spice.SimulationError, MeasurementError) as problem:
        print(f"blocks: failed: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
