"""Ideal second-order golref loop, a source of bitstreams with a known answer."""

import numpy as np


def bitstream(vin, vref=1.17, cycles=256, a1=0.2, a2=0.5, c1=1.0):
    u1 = u2 = 0.0
    bits = []
    for _ in range(cycles):
        bit = 1 if u2 + c1 * u1 > 0 else 0
        bits.append(bit)
        u1, u2 = u1 + a1 * (vin - (2 * bit - 1) * vref), u2 + a2 * u1
    return np.array(bits)
