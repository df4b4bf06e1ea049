# Trim register frame and PWL tests

import pytest

from luzquad import register
from luzquad.register import RegisterError

MID = {"INDEX": 16, "PHASE": 32, "QUAD": 16, "QGAIN": 16}
ODD = {"INDEX": 3, "PHASE": 41, "QUAD": 28, "QGAIN": 6}


def test_frame_of_mid_codes():
    assert "".join(map(str, register.frame(MID))) == "100001000001000010000"


def test_frame_order_index_first_msb_first():
    assert register.frame({"INDEX": 1, "PHASE": 0, "QUAD": 0, "QGAIN": 0}) == [0, 0, 0, 0, 1] + [0] * 16
    assert register.frame({"INDEX": 0, "PHASE": 0, "QUAD": 0, "QGAIN": 16}) == [0] * 16 + [1, 0, 0, 0, 0]
    assert register.frame({"INDEX": 0, "PHASE": 1, "QUAD": 0, "QGAIN": 0})[10] == 1


def test_parse_round_trip_and_known_frame():
    assert register.parse_frame(register.frame(ODD)) == ODD
    assert register.parse_frame("00011 101001 11100 00110") == ODD


def test_codes_are_checked():
    with pytest.raises(RegisterError, match="INDEX = 32 is outside 0 to 31"):
        register.frame(dict(MID, INDEX=32))
    with pytest.raises(RegisterError, match="PHASE = 64"):
        register.frame(dict(MID, PHASE=64))
    with pytest.raises(RegisterError, match="QGAIN = -1"):
        register.frame(dict(MID, QGAIN=-1))
    assert register.frame(dict(MID, PHASE=63))[5:11] == [1] * 6
    with pytest.raises(RegisterError, match="missing"):
        register.frame({"INDEX": 1, "PHASE": 1, "QUAD": 1})
    with pytest.raises(RegisterError, match="unknown code GAIN"):
        register.frame(dict(MID, GAIN=1))
    for value in (2.5, "abc", True, None, float("nan")):
        with pytest.raises(RegisterError, match="whole number"):
            register.frame(dict(MID, QUAD=value))
    assert register.check_codes({"index": "7", "phase": 8.0, "quad": 9, "qgain": 10})["INDEX"] == 7


def test_parse_refuses_garbled_frames():
    with pytest.raises(RegisterError, match="21 bits, this one 20"):
        register.parse_frame("1" * 20)
    with pytest.raises(RegisterError, match="bit 3"):
        register.parse_frame("100x" + "0" * 17)
    with pytest.raises(RegisterError, match="bit 0"):
        register.parse_frame([2] + [0] * 20)


def test_read_levels():
    assert register.read_levels([0.01, 1.19, 0.2, 1.0], 1.2) == [0, 1, 0, 1]
    with pytest.raises(RegisterError, match="sample 1"):
        register.read_levels([0.0, 0.6, 1.2], 1.2)
    with pytest.raises(RegisterError, match="not positive"):
        register.read_levels([0.0], 0)


def _parse_sources(text):
    """PWL points of each source in the writer's text."""
    sources, name = {}, None
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        if not line.startswith("+"):
            name = line.split()[1]
            sources[name] = []
            continue
        words = line[1:].replace(")", " ").split()
        values = [float(word) for word in words]
        sources[name] += list(zip(values[0::2], values[1::2]))
    return sources


def _value(points, time):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return points[-1][1]


def _rising_edges(points, level):
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < level / 2 < v1]


def test_pwl_shifts_the_frame_then_loads():
    start, period, edge, level = 1e-6, 200e-9, 2e-9, 1.2
    sources = _parse_sources(register.load_sources(ODD, start, period, edge, level))
    sck, sdi, ld = sources["trim_sck"], sources["trim_sdi"], sources["trim_ld"]
    for points in (sck, sdi, ld):
        times = [time for time, _ in points]
        assert times == sorted(times) and len(set(times)) == len(times)
    edges = _rising_edges(sck, level)
    assert len(edges) == 22
    assert edges[0] == pytest.approx(start + period / 2)

    # data and load held a quarter period either side of each rising edge
    sampled = []
    for time in edges:
        values = [(_value(sdi, time + shift), _value(ld, time + shift)) for shift in (-period / 4, 0, period / 4)]
        assert len(set(values)) == 1
        sampled.append(values[0])
    assert [round(sdi_level / level) for sdi_level, _ in sampled[:21]] == register.frame(ODD)
    assert all(ld_level == 0 for _, ld_level in sampled[:21])
    assert sampled[21] == (level, level)
    assert _value(ld, edges[-1] + period) == 0 and _value(sck, edges[-1] + period) == 0


def test_pwl_with_readback_and_read_times():
    sources = _parse_sources(register.load_sources(MID, 0, 100e-9, 1e-9, 1.2, readback=True))
    edges = _rising_edges(sources["trim_sck"], 1.2)
    assert len(edges) == 22 + 21
    capture = edges[22]
    assert (_value(sources["trim_sdi"], capture), _value(sources["trim_ld"], capture)) == (0, 1.2)
    times = register.read_times(22 * 100e-9, 100e-9)
    assert times[0] == pytest.approx(23 * 100e-9) and times[-1] == pytest.approx(43 * 100e-9)
    assert all(edge < time < edge + 100e-9 for edge, time in zip(edges[22:], times))


def test_pwl_refuses_bad_timing():
    with pytest.raises(RegisterError, match="10 MHz"):
        register.load_sources(MID, 0, 50e-9, 1e-9, 1.2)
    with pytest.raises(RegisterError, match="quarter"):
        register.load_sources(MID, 0, 100e-9, 30e-9, 1.2)
    with pytest.raises(RegisterError, match="before zero"):
        register.load_sources(MID, -1e-6, 100e-9, 1e-9, 1.2)
    with pytest.raises(RegisterError, match="level"):
        register.load_sources(MID, 0, 100e-9, 1e-9, 0)
    with pytest.raises(RegisterError, match="starts before"):
        register.pwl_sources([(0, register.write_slots(MID)), (1e-6, register.read_slots())], 100e-9, 1e-9, 1.2)


def test_command_line(tmp_path, capsys):
    output = tmp_path / "trim.spice"
    assert register.main(["pwl", "INDEX=3,PHASE=41,QUAD=28,QGAIN=6", "--start", "1e-6", "--period", "1e-7",
                          "--edge", "2e-9", "--level", "1.2", "--output", str(output)]) == 0
    assert "vtrim_sck trim_sck 0 pwl(" in output.read_text()
    assert register.main(["parse", "00011101001111000011 0"]) == 0
    assert capsys.readouterr().out.strip() == "INDEX=3,PHASE=41,QUAD=28,QGAIN=6"
    with pytest.raises(SystemExit):
        register.main(["frame", "INDEX=40,PHASE=0,QUAD=0,QGAIN=0"])
