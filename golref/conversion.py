"""Conversion bench: trim search, reference, one frame on transistors, decode, power."""

import argparse
import re
import sys
from pathlib import Path

from golref import decode, replay, spice, waveform

VIN = 0.6
CYCLE = 1e-6
RELEASE = 5e-6
RESET_CYCLES = 2
CELLS = ["golref_dac_core", "golref_input_switch", "golref_ota1", "golref_ota2",
         "golref_comparator", "golref_delay", "golref_phases", "golref_bias", "golref_vcm"]


def deck_with_point(point, body, cells=CELLS):
    """A signoff-style deck made runnable: corner header, leaf cells, and $ROOT resolved."""
    body = body.replace("$ROOT", str(spice.ROOT))
    lines = body.splitlines()
    title, rest = lines[0], lines[1:]
    return "\n".join([title, *spice.header_lines(point), *spice.netlist_lines(point, cells), *rest]) + "\n"


def reference(point, code, folder):
    """Vref_eq from the reference deck at the given trim code."""
    text = (spice.ROOT / "benches" / "reference.sp").read_text()
    text, count = re.subn(r"(?im)^\.param\s+trim_code\s*=\s*\S+", f".param trim_code={code}", text)
    if count != 1:
        raise spice.SimulationError("benches/reference.sp has no single '.param trim_code' line")
    found = spice.figures(spice.run(deck_with_point(point, text), folder, "reference"))
    if "vref_v" not in found:
        raise spice.SimulationError("the reference deck printed no vref_v")
    return found["vref_v"]


def frame_deck(point, code, folder, vin=VIN):
    """One frame of the whole converter, the controller's outputs replayed from its RTL."""
    stop_ns = int((RELEASE + (3 + RESET_CYCLES + 256 + 1) * CYCLE) * 1e9)
    changes = replay.parse(replay.simulate(code, int(RELEASE * 1e9), stop_ns, folder))
    sources = "\n".join(f"Vctl_{name} {name}_d 0 pwl({replay.pwl(changes, name, 'dvdd')})"
                         for name in replay.OUTPUTS)
    return f"""* golref one conversion
.include $ROOT/spice/golref_int1.spice
.include $ROOT/spice/golref_int2.spice
.include $ROOT/spice/golref.spice
.include $ROOT/spice/golref_logic.spice
.include $PDK_STDCELL

* supplies through their wiring resistance
Vavdd avdd_src 0 {{vdd}}
Ravdd avdd_src avdd 1
Vdvdd dvdd_src 0 {{dvdd}}
Rdvdd dvdd_src dvdd 1

* differential input about avdd/2, 1 kohm sources
Vcm_in cm_src 0 {{vdd/2}}
Vdiff_p inp_src cm_src {vin / 2}
Vdiff_n cm_src inn_src {vin / 2}
Rinp inp_src vinp 1k
Rinn inn_src vinn 1k

* bench bias current and 1 MHz clock with 2 ns edges
Ibias avdd ibias 1u
Vclk clk_src 0 pulse(0 {{dvdd}} 0 2n 2n 498n 1u)
Rclk clk_src clk 50

* controller outputs, replayed from rtl/golref_ctrl.sv with trim_load and this code
{sources}

* controller output buffers
Xdrv dvdd 0 trim0_d trim1_d trim2_d trim3_d trim4_d trim5_d osc_d clr_d frame_d cal_done_d cal_error_d
+ trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b frame cal_done cal_error golref_drivers

Xcore avdd dvdd 0 vinp vinn ibias clk bit tick trim0 trim1 trim2 trim3 trim4 trim5 osc clr clr_b
+ golref_core

* next stage on the outputs
Xbit_load bit bit_buf dvdd 0 sg13g2_inv_1
Xframe_load frame frame_buf dvdd 0 sg13g2_inv_1

* Damped trapezoidal steps, as in the reference deck.
.options method=trap xmu=0.4 chgtol=1e-16
.save v(clk) v(frame) v(bit) i(vavdd) i(vdvdd)
.control
tran 50n {stop_ns}n
wrdata frame.txt v(clk) v(frame) v(bit) i(vavdd) i(vdvdd)
.endc
.end
"""


def convert(point, folder, code, vin=VIN):
    """One frame with the code loaded: the decoded code and the power in uW."""
    deck = frame_deck(point, code, folder, vin)
    stdcell = spice.PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    deck = deck.replace("$PDK_STDCELL", str(stdcell))
    spice.run(deck_with_point(point, deck), folder, "frame")
    table = waveform.read_table(folder / "frame.txt", ["clk", "frame", "bit", "iavdd", "idvdd"])
    bits, edges = waveform.frame_bits(table, point["vdd"])
    (folder / "bits.txt").write_text("".join(map(str, bits)) + "\n")
    start = edges[0] - CYCLE / 2
    stop = start + 256 * CYCLE
    # ngspice gives a source's current flowing into its positive node, so the supply draw is -i
    power = (waveform.mean_power(table["time"], -table["iavdd"], point["vdd"], start, stop)
             + waveform.mean_power(table["time"], -table["idvdd"], point["dvdd"], start, stop))
    return decode.code(bits), power * 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--print-code", action="store_true", help="print the code as well")
    parser.add_argument("--code", type=int, help="skip the search and load this trim code")
    args = parser.parse_args(argv)
    point = spice.corner()
    folder = Path(point["dir"])
    folder.mkdir(parents=True, exist_ok=True)

    print(f"conversion at {point['name']}: {point['vdd']} V, {point['temp']} C", flush=True)
    if args.code is None:
        from golref import trim
        code, t_ns = trim.search(point, folder / "search")
        print(f"trim search: code {code}, t {t_ns:.1f} ns", flush=True)
        print(f"trim_code = {code}")
        print(f"t_ns = {t_ns:.3f}")
    else:
        code = args.code

    vref = reference(point, code, folder / "reference")
    print(f"vref_v = {vref:.6f}", flush=True)

    measured, power_uw = convert(point, folder / "frame", code)
    error = decode.error_pct_fs(measured, VIN, vref)
    print(f"code = {measured}")
    print(f"expected_code = {decode.expected_code(VIN, vref):.1f}")
    print(f"code_error_signed_pct_fs = {error:.4f}")
    print(f"error_pct_fs = {abs(error):.4f}")
    print(f"power_uw = {power_uw:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, replay.ReplayError, waveform.WaveformError, decode.DecodeError,
            OSError) as error:
        print(f"conversion failed: {error}", file=sys.stderr)
        sys.exit(1)
