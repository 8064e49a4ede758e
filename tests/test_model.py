"""Model runs, the t table and the SNDR measurement."""

import numpy as np
import pytest

from golref import decode, model, sndr, trim_model
from ideal_loop import bitstream

IDEAL = {"input_gain": 0.2, "step_high_v": -0.2 * 1.17, "step_low_v": 0.2 * 1.17,
         "ota1_gain_db": 300.0, "ota2_gain_db": 300.0, "cvg_over_cint1": 2.1, "a2": 0.5,
         "comparator_offset_v": 0.0, "noise_input_v": 0.0, "noise_u1_v": 0.0, "noise_on": 0, "seed": 1}


# Loop equations

@pytest.mark.parametrize("vin", [0.6123, -0.4321])
def test_model_matches_ideal_loop(tmp_path, vin):
    _, runs = model.run(tmp_path, IDEAL, 1, code=32, vin=vin)
    assert (runs[0] == bitstream(vin, vref=1.17)).all()


def test_model_code_moves_with_vref(tmp_path):
    larger = dict(IDEAL, step_high_v=-0.2 * 2.34, step_low_v=0.2 * 2.34)
    assert model.convert(tmp_path / "a", IDEAL, 0.6, 32) == pytest.approx(2 ** 14 * (1 + 0.6 / 1.17), abs=3)
    assert model.convert(tmp_path / "b", larger, 0.6, 32) == pytest.approx(2 ** 14 * (1 + 0.6 / 2.34), abs=3)


def test_model_search_keeps_nearest_code(tmp_path):
    # half periods 0.8 ns above t = 40 + 5 code, so code 32 gives 200.8 ns and 31 gives 195.8 ns
    half = {code: 40.8 + 5.0 * code for code in range(64)}
    code, runs = model.run(tmp_path, IDEAL, 0, half_ns=half)
    assert code == 32 and runs == []


def test_model_fails_on_missing_parameter(tmp_path):
    broken = {key: value for key, value in IDEAL.items() if key != "step_low_v"}
    with pytest.raises(model.ModelError):
        model.run(tmp_path, broken, 1, code=32, vin=0.1)


def test_model_fails_on_missing_table_row(tmp_path):
    half = {code: 40.8 + 5.0 * code for code in range(32)}
    with pytest.raises(model.ModelError):
        model.run(tmp_path, IDEAL, 0, half_ns=half)


def test_vref_from_steps():
    assert model.vref_v(IDEAL) == pytest.approx(1.17)


def test_loop_parameters_refuse_positive_feedback():
    reference = {"input_step": 0.1, "vin_known": 0.5, "dac_step": -0.05}
    terms = {"noise_cin_v": 1e-5, "noise_dac_v": 1e-5, "noise_ota1_v": 1e-5, "noise_int2_v": 1e-5,
             "ota1_gain_db": 80, "ota2_gain_db": 60, "comparator_offset_mv": 0.1}
    with pytest.raises(model.ModelError):
        model.loop_parameters(reference, terms)
    reference.update(dac_step=0.05)
    parameters = model.loop_parameters(reference, terms)
    assert parameters["input_gain"] == pytest.approx(0.2)
    assert model.vref_v(parameters) == pytest.approx(0.25)
    assert parameters["step_high_v"] == pytest.approx(-0.05)
    assert parameters["noise_input_v"] == pytest.approx(np.sqrt(3) * 1e-5)
    assert parameters["comparator_offset_v"] == pytest.approx(1e-4)
    with pytest.raises(model.ModelError):
        model.loop_parameters(reference, {key: terms[key] for key in terms if key != "noise_dac_v"})


def test_parse_refuses_garbled_and_short_output():
    with pytest.raises(model.ModelError):
        model.parse("calibrated 32 0\nbits 0 0101\n", 2)
    with pytest.raises(model.ModelError):
        model.parse("bits 0 0101\n", 1)
    with pytest.raises(model.ModelError):
        model.parse("calibrated 32 1\n", 0)
    with pytest.raises(decode.DecodeError):
        model.parse("calibrated 32 0\nbits 0 01x1\n", 1)


# t table

def test_table_adds_bits():
    measured = {0: 40.0, 1: 45.0, 2: 50.0, 4: 60.0, 8: 80.0, 16: 120.0, 32: 200.0}
    table = trim_model.table(measured)
    assert table[3] == pytest.approx(55.0)
    assert table[63] == pytest.approx(40.0 + 5.0 * 63)
    assert table[32] == 200.0


def test_superposition_error_has_its_sign():
    measured = {0: 40.0, 1: 45.0, 2: 50.0, 4: 60.0, 8: 80.0, 16: 120.0, 32: 200.0, 63: 357.0}
    assert trim_model.superposition_error(measured) == pytest.approx(2.0)


def test_table_needs_every_bit():
    with pytest.raises(ValueError):
        trim_model.table({0: 40.0, 1: 45.0})


# SNDR

def sine(count, amplitude, noise_rms, seed=1):
    rate, frequency = sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ
    time = np.arange(count) / rate
    noise = np.random.default_rng(seed).normal(0, noise_rms, count)
    return amplitude * np.sin(2 * np.pi * frequency * time) + noise


def test_sndr_known_answer():
    # 0.6 V peak over 100 uV rms of white noise: 10 log(0.18 / 1e-8) = 72.55 dB
    found = sndr.sndr_db(sine(4096, 0.6, 1e-4), sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ)
    assert found == pytest.approx(72.55, abs=0.3)


def test_sndr_halved_amplitude_loses_6_db():
    full = sndr.sndr_db(sine(4096, 0.6, 1e-4), sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ)
    half = sndr.sndr_db(sine(4096, 0.3, 1e-4), sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ)
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_sndr_counts_a_harmonic():
    time = np.arange(4096) / sndr.SAMPLE_RATE_HZ
    clean = 0.6 * np.sin(2 * np.pi * sndr.FREQUENCY_HZ * time)
    distorted = clean + 0.006 * np.sin(2 * np.pi * 3 * sndr.FREQUENCY_HZ * time)
    assert sndr.sndr_db(distorted, sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ) == pytest.approx(40.0, abs=0.5)


def test_sndr_refuses_bad_input():
    with pytest.raises(ValueError):
        sndr.sndr_db(np.ones(10), sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ)
    with pytest.raises(ValueError):
        sndr.sndr_db(np.full(128, np.nan), sndr.SAMPLE_RATE_HZ, sndr.FREQUENCY_HZ)
    with pytest.raises(ValueError):
        sndr.sndr_db(sine(128, 0.6, 1e-4), sndr.SAMPLE_RATE_HZ, 3000.0)
