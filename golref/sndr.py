"""SNDR of the model for a sine, with noise terms from block runs at one corner."""

import resource
import sys
from pathlib import Path

import numpy as np

from golref import blocks, conversion, decode, model, spice, waveform

AMPLITUDE_V = 0.6
FREQUENCY_HZ = 500.0
CONVERSIONS = 1024
SEED = 7
# The reference deck runs at the middle code without its search. The SNDR sees Vref_eq only as
# the scale of the 0.6 V input, and a code step moves Vref_eq by about 0.06%.
CODE = 32
SAMPLE_RATE_HZ = 1e6 / 258
# Signal bins either side of the peak: the Blackman-Harris window's main lobe is four bins wide.
SIGNAL_BINS = 5
DC_BINS = 4


def window(count):
    """Four-term Blackman-Harris window."""
    n = np.arange(count)
    phase = 2 * np.pi * n / count
    return (0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase)
            - 0.01168 * np.cos(3 * phase))


def sndr_db(samples, sample_rate, frequency):
    """Signal over noise and distortion to Nyquist, from a windowed spectrum."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 64:
        raise ValueError("an SNDR needs at least 64 samples")
    if not np.isfinite(samples).all():
        raise ValueError("the samples are not all finite")
    if not 0 < frequency < sample_rate / 2:
        raise ValueError("the signal lies outside the first Nyquist zone")
    count = len(samples)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window(count))) ** 2
    peak = int(round(frequency / sample_rate * count))
    low, high = max(peak - SIGNAL_BINS, DC_BINS), peak + SIGNAL_BINS + 1
    signal = power[low:high].sum()
    rest = power[DC_BINS:low].sum() + power[high:].sum()
    if signal <= 0 or rest <= 0:
        raise ValueError("the spectrum has no signal or no noise")
    return 10 * np.log10(signal / rest)


def to_volts(codes, vref):
    return (np.asarray(codes, dtype=float) / decode.HALF_SCALE - 1.0) * vref


def sine_codes(folder, parameters, code):
    _, runs = model.run(folder, parameters, CONVERSIONS, code=code, amplitude=AMPLITUDE_V,
                        frequency=FREQUENCY_HZ)
    return np.array([decode.code(bits) for bits in runs])


def main():
    point = spice.corner()
    folder = Path(point["dir"])
    print(f"sndr at {point['name']}: {point['vdd']} V, {point['temp']} C", flush=True)
    try:
        print(f"sndr: reference deck at code {CODE}", flush=True)
        reference = conversion.reference_figures(point, CODE, folder / "reference")
        code = CODE
        print(f"sndr: code {code}, Vref_eq {reference['vref_v']:.5f} V", flush=True)
        print("sndr: block runs", flush=True)
        terms = blocks.measure(point, folder / "blocks")
        noisy = model.loop_parameters(reference, terms, noise=True, seed=SEED)
        quiet = model.loop_parameters(reference, terms, noise=False)
        vref = model.vref_v(noisy)
        print(f"sndr: {CONVERSIONS} conversions of a {AMPLITUDE_V} V {FREQUENCY_HZ:g} Hz sine, "
              "with and without noise", flush=True)
        codes = sine_codes(folder / "model_noise", noisy, code)
        np.savetxt(folder / "codes.txt", codes, fmt="%d")
        with_noise = to_volts(codes, vref)
        without = to_volts(sine_codes(folder / "model_quiet", quiet, code), vref)
        sndr = sndr_db(with_noise, SAMPLE_RATE_HZ, FREQUENCY_HZ)
        sqnr = sndr_db(without, SAMPLE_RATE_HZ, FREQUENCY_HZ)
    except (spice.SimulationError, waveform.WaveformError, model.ModelError, KeyError, ValueError) as problem:
        print(f"sndr failed: {problem}", file=sys.stderr)
        return 1

    # Print the noise terms, estimates from .noise
    for name in ("noise_cin_v", "noise_dac_v", "noise_ota1_v", "noise_int2_v"):
        print(f"{name} = {terms[name]:.4g}")
    print(f"noise_input_v = {noisy['noise_input_v']:.4g}")
    print(f"ota1_gain_db = {terms['ota1_gain_db']:.2f}")
    print(f"ota2_gain_db = {terms['ota2_gain_db']:.2f}")
    print(f"comparator_offset_mv = {terms['comparator_offset_mv']:.4f}")
    print(f"model_vref_v = {vref:.6f}")
    print(f"trim_code = {code}")
    print(f"sqnr_db = {sqnr:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
