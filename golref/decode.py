"""Second-order counting of a golref bitstream."""

import numpy as np

CYCLES = 256
HALF_SCALE = 2 ** 14
CODES = 2 ** 15


class DecodeError(ValueError):
    pass


def parse(text):
    """A bitstream written as 0 and 1 characters, white space ignored."""
    digits = "".join(text.split())
    if not digits or set(digits) - {"0", "1"}:
        raise DecodeError("a bitstream holds only 0 and 1")
    return np.array([int(d) for d in digits], dtype=int)


def ratio(bits, cycles=CYCLES):
    """vin / Vref_eq from the bits of one conversion.

    u2 after the frame is a1 a2 (x N - Vref sum_k sum_{j<k} s_j), s_j = +-1, so each
    bit b_j counts with weight M - 1 - j, and b_{M-1} with none.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) != cycles:
        raise DecodeError(f"a conversion has {cycles} bits, got {bits.size}")
    if not np.isin(bits, (0, 1)).all():
        raise DecodeError("bits are 0 or 1")
    signs = 2 * bits - 1
    weights = np.arange(cycles - 1, -1, -1)
    return float(np.dot(signs, weights)) / (cycles * (cycles - 1) / 2)


def code(bits, cycles=CYCLES):
    """The 15-bit offset-binary code, 2^14 (1 + vin / Vref_eq)."""
    value = int(np.rint(HALF_SCALE * (1.0 + ratio(bits, cycles))))
    return min(max(value, 0), CODES - 1)


def expected_code(vin, vref):
    return HALF_SCALE * (1.0 + vin / vref)


def error_pct_fs(measured_code, vin, vref):
    """Code error in percent of full scale (Vref_eq, 2^14 codes)."""
    return 100.0 * (measured_code - expected_code(vin, vref)) / HALF_SCALE
