"""Controller replay tests."""

import pytest

from golref import replay


def line(time_ps, **levels):
    values = {name: 0 for name in replay.OUTPUTS} | levels
    return f"{time_ps} " + " ".join(str(values[name]) for name in replay.OUTPUTS)


def test_parse_and_pwl():
    text = "\n".join([line(0), "VCD info: ignored", line(2001000, clr=1), line(4001000, clr=1, frame=1)])
    changes = replay.parse(text)
    assert changes[1][0] == pytest.approx(2001.0)
    assert replay.pwl(changes, "clr", "dvdd") == "0.0000n {dvdd*0} 2001.0000n {dvdd*0} 2001.2000n {dvdd*1}"
    assert replay.pwl(changes, "frame", "dvdd").endswith("4001.2000n {dvdd*1}")


def test_garbled_lines_fail():
    with pytest.raises(replay.ReplayError):
        replay.parse(line(0) + " x")
    with pytest.raises(replay.ReplayError):
        replay.parse("no output at all")
    with pytest.raises(replay.ReplayError):
        replay.parse("\n".join([line(5000), line(1000)]))


def test_controller_loads_the_code(tmp_path):
    changes = replay.parse(replay.simulate(37, 5000, 270000, tmp_path))
    final = changes[-1][1]
    assert [final[f"trim{bit}"] for bit in range(6)] == [1, 0, 1, 0, 0, 1]
    frame_rises = [time for (time, now), (_, before) in zip(changes[1:], changes[:-1])
                   if now["frame"] and not before["frame"]]
    clr_falls = [time for (time, now), (_, before) in zip(changes[1:], changes[:-1])
                 if before["clr"] and not now["clr"]]
    assert changes[0][1]["clr"] == 1 and changes[0][1]["frame"] == 0
    assert frame_rises[0] == pytest.approx(clr_falls[0])
    assert frame_rises[1] - frame_rises[0] == pytest.approx(258000.0)
