"""Decoder tests."""

import numpy as np
import pytest

from golref import decode
from ideal_loop import bitstream

VREF = 1.17


@pytest.mark.parametrize("vin", [0.6, -0.6, 0.0, 0.3, -0.9, 0.93])
def test_ideal_loop_code(vin):
    expected = decode.expected_code(vin, VREF)
    assert abs(decode.code(bitstream(vin, VREF)) - expected) <= 3


def test_factor_of_two():
    full = decode.code(bitstream(0.6, VREF)) - 2 ** 14
    half = decode.code(bitstream(0.3, VREF)) - 2 ** 14
    assert abs(full - 2 * half) <= 6
    assert abs(full - 2 ** 14 * 0.6 / VREF) <= 3


def test_sign():
    assert decode.code(bitstream(0.4, VREF)) > 2 ** 14 + 5000
    assert decode.code(bitstream(-0.4, VREF)) < 2 ** 14 - 5000


def test_bit_weights():
    """b_0 counts M - 1 times and the last bit not at all."""
    first = np.zeros(256, dtype=int)
    first[0] = 1
    last = np.zeros(256, dtype=int)
    last[-1] = 1
    assert decode.ratio(first) == pytest.approx(-1 + 2 * 255 / (256 * 255 / 2))
    assert decode.ratio(last) == pytest.approx(-1.0)


def test_error_pct_fs():
    vref = 1.2
    exact = decode.expected_code(0.6, vref)
    assert decode.error_pct_fs(exact + 2 ** 14 * 0.002, 0.6, vref) == pytest.approx(0.2)
    assert decode.error_pct_fs(exact - 2 ** 14 * 0.002, 0.6, vref) == pytest.approx(-0.2)


def test_parse():
    assert list(decode.parse("01 1\n0")) == [0, 1, 1, 0]
    for bad in ["", "0120", "01x"]:
        with pytest.raises(decode.DecodeError):
            decode.parse(bad)


def test_short_or_garbled_stream_fails():
    bits = bitstream(0.6, VREF)
    with pytest.raises(decode.DecodeError):
        decode.ratio(bits[:255])
    garbled = bits.copy()
    garbled[10] = 2
    with pytest.raises(decode.DecodeError):
        decode.ratio(garbled)


def test_clipped_at_the_ends():
    assert decode.code(np.ones(256, dtype=int)) == 2 ** 15 - 1
    assert decode.code(np.zeros(256, dtype=int)) == 0
