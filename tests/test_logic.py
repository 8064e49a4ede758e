"""Control logic bench and reset test parsing."""

import pytest

from golref import logic


def test_failures_known_answer():
    text = "pass: frame\nFAIL: window: counted 315\nFAIL: trim: code 31\nfailures = 2\n$finish called at 5\n"
    assert logic.parse_failures(text) == 2
    assert logic.parse("reset: released\nunknown_outputs = 11\n", "unknown_outputs") == 11


def test_missing_line_fails():
    with pytest.raises(logic.LogicError):
        logic.parse_failures("pass: frame\n")
    with pytest.raises(logic.LogicError):
        logic.parse("failures = 0\n", "unknown_outputs")


@pytest.mark.parametrize("line", ["failures = ", "failures = two", "failures = -1", "failures=0",
                                  "failures = 1 2", "failures = 0\nfailures = 0"])
def test_garbled_line_fails(line):
    with pytest.raises(logic.LogicError):
        logic.parse_failures(line + "\n")


def test_fail_lines_must_match_the_count():
    with pytest.raises(logic.LogicError):
        logic.parse_failures("FAIL: frame: 255 cycles\nfailures = 0\n")
    with pytest.raises(logic.LogicError):
        logic.parse_failures("failures = 1\n")


def test_params_hold_the_loop_and_the_table(tmp_path):
    lines = logic.write_params(tmp_path).read_text().splitlines()
    assert lines[0] == "input_gain 0.2"
    assert len(lines) == len(logic.LOOP) + 64
    assert lines[len(logic.LOOP)] == "half_ns 0 43.2500"
    assert lines[-1] == "half_ns 63 350.6000"


def test_reset_test_on_the_controller(tmp_path):
    assert logic.reset(tmp_path) == 0
