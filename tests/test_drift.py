"""C_REF1 sweep from one drift run."""

import pytest

from golref import drift

LOG = """search at -40 C step 0 code 32 t 2.1e-07 count 304
code 30 at -40 C: vref 1.20 V, cm step 0.2 mV, cm 0.45 V, dvbe 0.060 V, vbe_c 0.70 V, t 200 ns
code 30 at 27 C: vref 1.21 V, cm step 0.3 mV, cm 0.55 V, dvbe 0.071 V, vbe_c 0.60 V, t 201 ns
code 30 at 85 C: vref 1.19 V, cm step 0.1 mV, cm 0.64 V, dvbe 0.080 V, vbe_c 0.50 V, t 202 ns
"""


def test_rows_are_read():
    print("reading three drift rows")
    rows = drift.points(LOG)
    assert [row["celsius"] for row in rows] == [-40, 27, 85]
    assert rows[2]["dvbe"] == pytest.approx(0.080)
    assert rows[0]["vbe_c"] == pytest.approx(0.70)


def test_box_drift_known_answer():
    print("box drift of 1.0 and 1.0125 V")
    assert drift.box_drift([1.0, 1.0125]) == pytest.approx(0.0125 / 1.00625 / 125 * 1e6)
    assert drift.box_drift([1.0125, 1.0]) == drift.box_drift([1.0, 1.0125])
    assert drift.box_drift([1.0, 1.0]) == 0


def test_scaling_moves_only_the_ptat_share():
    print("scaling C_REF1 from 64 to 32 units")
    row = {"vref": 1.0, "dvbe": 0.05, "vbe_c": 0.5}
    assert drift.scaled(row, 64, 64) == pytest.approx(1.0)
    assert drift.scaled(row, 32, 64) == pytest.approx((32 * 0.05 + 4.5) / (64 * 0.05 + 4.5))


def test_sweep_has_a_null():
    print("finding the cancelling number of units")
    rows = []
    for celsius, dvbe, vbe_c in ((-40, 0.060, 0.70), (27, 0.070, 0.63), (85, 0.080, 0.56)):
        rows.append({"code": 30, "celsius": celsius, "dvbe": dvbe, "vbe_c": vbe_c,
                     "vref": (64 * dvbe + 9 * vbe_c) / 8})
    table = drift.sweep(rows, 64, range(60, 70))
    assert min(table, key=table.get) == 63
    assert table[63] == pytest.approx(0, abs=1e-9)
    assert table[62] == pytest.approx(table[64], rel=0.05)


def test_worse_code_is_kept():
    print("keeping the worse of two held codes")
    rows = drift.points(LOG)
    flat = [dict(row, code=31, vref=1.2) for row in rows]
    both = drift.sweep(rows + flat, 64, [64])[64]
    assert both == drift.sweep(rows, 64, [64])[64]
    assert drift.sweep(flat + rows, 64, [64])[64] == both


def test_garbled_log_fails():
    print("rejecting a log without drift rows")
    with pytest.raises(ValueError):
        drift.points("code 30 at -40 C: vref nan")
    with pytest.raises(ValueError):
        drift.box_drift([1.2])
