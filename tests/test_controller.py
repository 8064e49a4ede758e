"""Controller search tests in Icarus."""

import subprocess

import pytest

from golref import conversion

TABLE = {code: 40.0 + 5.0 * code for code in range(64)}


def search(tmp_path, table, *plusargs):
    conversion.run_search({}, tmp_path)
    path = tmp_path / "half_periods.txt"
    path.write_text("".join(f"{code} {half:.4f}\n" for code, half in sorted(table.items())))
    run = subprocess.run(["vvp", "-n", str(tmp_path / "ctrl_search.vvp"), f"+table={path}", *plusargs],
                         capture_output=True, text=True, check=True)
    return run.stdout


def test_retry_clears_cal_error(tmp_path):
    print("oscillator stalled through the first window only: the retry must end without cal_error")
    text = search(tmp_path, TABLE, "+stall_ns=80000")
    assert conversion.parse_search(text) == ("done", 32)


def test_stall_into_the_retry_holds_with_cal_error(tmp_path):
    print("oscillator stalled into the retry's first window: its short count must end in cal_error")
    text = search(tmp_path, TABLE, "+stall_ns=100000")
    assert text.split()[0] == "timeout" and text.split()[2] == "1"


def test_stalled_oscillator_holds_with_cal_error(tmp_path):
    print("oscillator stalled through both passes: no frame, cal_error set")
    text = search(tmp_path, TABLE, "+stall_ns=1900000")
    assert text.split()[0] == "timeout" and text.split()[2] == "1"


def test_ends_on_clk_edges_read_the_target(tmp_path):
    print("t = 200 ns exactly, so one-shot ends fall on clk edges: code 32 reads 320 and is kept")
    assert conversion.parse_search(search(tmp_path, TABLE)) == ("done", 32)
