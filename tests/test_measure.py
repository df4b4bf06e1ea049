# Bench measurement tests

import math

import numpy as np
import pytest

from luzquad import measure
from luzquad.measure import MeasureError
from luzquad import post
from luzquad.post import channel_error


def tone(points=4000, cycles=4, frequency=1e3, amplitude=1.0, phase=0.0, offset=0.0):
    time = np.linspace(0, cycles / frequency, points * cycles + 1)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + math.radians(phase)) + offset


def test_cycle_mean_of_squared_sine():
    time, value = tone(amplitude=2.0)
    assert measure.cycle_mean(time, value ** 2, 0, 1e-3, 4) == pytest.approx(2.0, rel=1e-6)


def test_cycle_mean_refuses_odd_count_and_short_record():
    time, value = tone()
    with pytest.raises(MeasureError):
        measure.cycle_mean(time, value, 0, 1e-3, 3)
    with pytest.raises(MeasureError):
        measure.cycle_mean(time, value, 0, 1e-3, 6)


def test_window_mean_uneven_steps():
    time = np.array([0.0, 0.1, 0.5, 1.0])
    assert measure.window_mean(time, 3 * time, 0, 1) == pytest.approx(1.5)


def test_fit_tone_amplitude_phase_and_reference():
    time, value = tone(amplitude=0.5, phase=120.0, offset=0.1)
    amplitude, phase, offset = measure.fit_tone(time, value, 1e3, 0, 4e-3)
    assert amplitude == pytest.approx(0.5, rel=1e-6)
    assert phase == pytest.approx(120.0, abs=1e-4)
    assert offset == pytest.approx(0.1, abs=1e-6)
    shifted = measure.fit_tone(time, value, 1e3, 1e-3, 3e-3, reference=0.25e-3)[1]
    assert shifted == pytest.approx(120.0 + 90.0 - 360.0, abs=1e-4)


def test_fit_tone_sign():
    time, value = tone(phase=0.0)
    assert measure.fit_tone(time, -value, 1e3, 0, 4e-3)[1] == pytest.approx(180.0, abs=1e-4)


def test_thd_known_third_harmonic():
    theta = 2 * np.pi * np.arange(256) / 256
    assert measure.thd_percent(np.sin(theta) + 0.01 * np.sin(3 * theta)) == pytest.approx(1.0, rel=1e-9)
    assert measure.thd_percent(2 * np.sin(theta) + 0.01 * np.sin(3 * theta)) == pytest.approx(0.5, rel=1e-9)
    assert measure.thd_percent(np.sin(theta) + 0.003 * np.cos(2 * theta) + 0.004 * np.sin(10 * theta)) == pytest.approx(0.5)
    assert measure.thd_percent(np.sin(theta) + 0.01 * np.sin(11 * theta)) == pytest.approx(0.0, abs=1e-9)


def test_thd_refuses_short_or_flat_record():
    with pytest.raises(MeasureError):
        measure.thd_percent(np.ones(10))
    with pytest.raises(MeasureError):
        measure.thd_percent(np.zeros(64))


def test_fundamental_phase_quadrature():
    theta = 2 * np.pi * np.arange(64) / 64
    assert measure.fundamental(np.sin(theta))[1] == pytest.approx(0.0, abs=1e-9)
    assert measure.fundamental(np.cos(theta))[1] == pytest.approx(90.0, abs=1e-9)
    assert measure.fundamental(-np.cos(theta))[1] == pytest.approx(-90.0, abs=1e-9)
    assert measure.fundamental(3 * np.sin(theta + 0.1))[0] == pytest.approx(3.0)


def test_inlf_offset_has_closed_form():
    axis = np.linspace(-1, 1, 21)
    gain, offset = 2.0, 0.01
    surface = gain * np.outer(axis, axis) + offset
    inlf, fitted = measure.inlf_2d_percent(axis, axis, surface)
    assert fitted == pytest.approx(gain)
    # integral of |c| is 4 c; integral of |K x y| over the square is K
    assert inlf == pytest.approx(100 * 4 * offset / gain, rel=1e-9)


def test_inlf_pure_product_and_sign():
    axis = np.linspace(-1, 1, 11)
    inlf, fitted = measure.inlf_2d_percent(axis, axis, -0.7 * np.outer(axis, axis))
    assert inlf == pytest.approx(0.0, abs=1e-12)
    assert fitted == pytest.approx(-0.7)


def test_inlf_refuses_garbled_surface():
    axis = np.linspace(-1, 1, 5)
    with pytest.raises(MeasureError):
        measure.inlf_2d_percent(axis, axis, np.zeros((4, 5)))
    surface = np.outer(axis, axis)
    surface[2, 2] = np.nan
    with pytest.raises(MeasureError):
        measure.inlf_2d_percent(axis, axis, surface)


def two_pole(frequency, gain=1000.0, first=1e3, second=1e6):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_two_pole():
    frequency = np.logspace(0, 9, 2000)
    margin, unity = measure.phase_margin(frequency, two_pole(frequency))
    # unity near 0.786 MHz for these poles; margin = 180 - atan(f/1k) - atan(f/1M)
    expected_unity = 786151.0
    expected = 180 - math.degrees(math.atan(expected_unity / 1e3)) - math.degrees(math.atan(expected_unity / 1e6))
    assert unity == pytest.approx(expected_unity, rel=5e-3)
    assert margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_reversed_probe_reads_negative():
    frequency = np.logspace(0, 9, 2000)
    margin, _ = measure.phase_margin(frequency, -two_pole(frequency))
    assert margin < 0


def test_phase_margin_with_open_loop_unstable_pole():
    frequency = np.logspace(0, 9, 2000)
    s = 1j * frequency
    # T = -A / (1 - s/p1) / (1 + s/p2): starts at -180 and rises towards -90
    ratio = -1000 / ((1 - s / 1e3) * (1 + s / 1e6))
    margin, unity = measure.phase_margin(frequency, ratio)
    expected_unity = 786151.0
    assert unity == pytest.approx(expected_unity, rel=5e-3)
    assert margin == pytest.approx(180 - 180 + math.degrees(math.atan(expected_unity / 1e3)) - math.degrees(math.atan(expected_unity / 1e6)), abs=0.2)


def test_phase_margin_refuses_no_crossing_and_odd_start():
    frequency = np.logspace(0, 9, 500)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:100], two_pole(frequency[:100]))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, 1j * two_pole(frequency))


def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 100001)
    value = 1 - np.exp(-time / 10e-6)
    assert measure.settle_time(time, value, 0, 0.01, final=1.0) == pytest.approx(10e-6 * math.log(100), rel=1e-3)


def test_settle_time_refuses_unsettled_record():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 0, 0.01, final=2.0)


def test_read_wrdata(tmp_path):
    good = tmp_path / "good.dat"
    good.write_text(" time v(a)\n 0 1\n 1e-6 2.5\n")
    assert list(measure.read_wrdata(good)["v(a)"]) == [1.0, 2.5]
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" time v(a)\n 0 1\n 1e-6 x2.5\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled)
    short = tmp_path / "short.dat"
    short.write_text(" time v(a)\n 0 1\n 1e-6\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short)
    headless = tmp_path / "headless.dat"
    headless.write_text(" 0 1\n 1e-6 2\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(headless)
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.dat")
    with pytest.raises(MeasureError):
        measure.read_wrdata(good, ["v(b)"])


def ideal_reading(gain, phase, amplitude=0.5, turn=0.0, q_offset=0.0):
    scale = gain * amplitude / 0.5
    return (scale * math.cos(math.radians(phase + turn)), scale * math.sin(math.radians(phase + turn)) + q_offset, amplitude, phase)


def test_channel_error_ideal_and_known_offset():
    error, gain, turn = channel_error([ideal_reading(1.0, -3.6), ideal_reading(1.0, 116.4)])
    assert error == pytest.approx(0.0, abs=1e-9)
    assert gain == pytest.approx(1.0)
    error, _, _ = channel_error([ideal_reading(1.0, 0.0, q_offset=0.01), ideal_reading(1.0, 120.0)])
    assert error == pytest.approx(1.0, rel=1e-6)


def test_channel_error_worst_in_both_orders():
    small = ideal_reading(1.0, 120.0, q_offset=0.002)
    large = ideal_reading(1.0, 120.0, q_offset=0.02)
    first = channel_error([ideal_reading(1.0, 0.0), small, large])[0]
    second = channel_error([ideal_reading(1.0, 0.0), large, small])[0]
    assert first == second == pytest.approx(2.0, rel=1e-6)


def test_channel_error_common_turn_and_wrong_sign():
    error, _, turn = channel_error([ideal_reading(1.0, 0.0, turn=1.0), ideal_reading(1.0, 120.0, turn=1.0)])
    assert turn == pytest.approx(1.0, abs=1e-9)
    assert error == pytest.approx(100 * math.sin(math.radians(1.0)), rel=0.05)
    with pytest.raises(MeasureError):
        channel_error([ideal_reading(-1.0, 0.0), ideal_reading(-1.0, 120.0)])
    with pytest.raises(MeasureError):
        channel_error([ideal_reading(1.0, 0.0)])


def test_inlf_over_a_sampled_phase():
    theta = 2 * np.pi * np.arange(256) / 256
    inputs = np.linspace(-1, 1, 9)
    weights = np.abs(np.cos(theta)) * (2 * np.pi / 256) / 2
    gain, offset = 1.5, 0.006
    surface = gain * np.outer(np.sin(theta), inputs) + offset
    inlf, fitted = measure.inlf_2d_percent(inputs, np.sin(theta), surface, weights)
    assert fitted == pytest.approx(gain, rel=1e-9)
    assert inlf == pytest.approx(100 * 4 * offset / gain, rel=0.01)
    with pytest.raises(MeasureError):
        measure.inlf_2d_percent(inputs, np.sin(theta), surface, -weights)


def test_pins_error_of_a_turned_sine_and_a_ratio_error():
    from luzquad.post import half_step_fractions, pins_error
    theta = 2 * np.pi * (half_step_fractions(16) + 0.5)
    assert pins_error(2 * np.sin(theta), 2 * np.cos(theta)) == pytest.approx(0.0, abs=1e-9)
    # a Q/I ratio of 1.01 reads 1 percent of G at 120 degrees, as 0.866 of it
    assert pins_error(2 * np.sin(theta), 2.02 * np.cos(theta)) == pytest.approx(0.866, rel=1e-3)
    # a common turn of 0.573 degree reads 1 percent in Q at 0 degrees
    turn = math.radians(0.573)
    assert pins_error(2 * np.sin(theta + turn), 2 * np.cos(theta + turn)) == pytest.approx(1.0, rel=2e-3)
    with pytest.raises(MeasureError):
        pins_error(-2 * np.sin(theta), 2 * np.cos(theta))


def test_chop_states_read_logic_levels():
    from luzquad.post import chop_states
    assert list(chop_states([0.0, 1.2, 0.05, 1.08])) == [0, 1, 0, 1]
    with pytest.raises(MeasureError):
        chop_states([0.0, 0.6])


def test_record_thd_sees_a_short_glitch():
    period, width = 1e-3, 1e-6
    time = np.concatenate((np.linspace(0, period - 20e-9, 2001), [period - 10e-9, period]))
    assert measure.record_thd_percent(time, np.sin(2 * np.pi * time / period), 0, period) == pytest.approx(0.0, abs=1e-3)
    # a rectangular glitch of height 1 and width w at T/2 adds 2 w / T to every harmonic
    edges = [period / 2, period / 2 + 1e-12, period / 2 + width, period / 2 + width + 1e-12]
    time = np.sort(np.concatenate((time, edges)))
    glitch = ((time > period / 2) & (time <= period / 2 + width)).astype(float)
    value = np.sin(2 * np.pi * time / period) + glitch
    assert measure.record_harmonics(time, value, 0, period)[1] == pytest.approx(2 * width / period, rel=0.01)
    assert measure.record_thd_percent(time, value, 0, period) == pytest.approx(100 * 3 * 2 * width / period, rel=0.02)


def test_post_refuses_a_missing_record(tmp_path, monkeypatch, capsys):
    from luzquad import post
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["offset"]) == 1
    assert "offset.dat" in capsys.readouterr().err
    assert post.main(["nonsense"]) == 2


def stepped_record(values, hold=100e-6, settle=5e-6, points_per_stair=20):
    """A record that settles from each stair's value to the next, with a time point at every stair end."""
    times, samples = [0.0], [values[0]]
    for index, value in enumerate(values):
        before = values[index - 1] if index else value
        for step in range(1, points_per_stair + 1):
            time = index * hold + hold * step / points_per_stair
            times.append(time)
            samples.append(value + (before - value) * math.exp(-(time - index * hold) / settle))
    return np.array(times), np.array(samples)


def test_stair_values_reads_each_stair_end():
    values = [0.5, -1.25, 2.0, 0.0]
    time, record = stepped_record(values)
    assert measure.stair_values(time, record, 100e-6, 4) == pytest.approx(values, abs=1e-6)
    assert measure.stair_values(time, record, 100e-6, 2) == pytest.approx(values[:2], abs=1e-6)
    assert measure.stair_values(time + 30e-6, record, 100e-6, 4, start=30e-6) == pytest.approx(values, abs=1e-6)


def test_stair_values_refuses_short_or_misaligned_records():
    time, record = stepped_record([1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        measure.stair_values(time, record, 100e-6, 4)
    with pytest.raises(MeasureError):
        measure.stair_values(time, record, 72e-6, 3)
    with pytest.raises(MeasureError):
        measure.stair_values(time[::-1], record, 100e-6, 3)
    with pytest.raises(MeasureError):
        measure.stair_values(time, record[:-1], 100e-6, 3)


def write_tester_record(path, skew_deg=0.0, ratio=1.0, signal_levels=(0.5, -0.5), chop_levels=(0.0, 1.0), offset=0.0):
    points, hold = 16, 40e-6
    fraction, signal, state, out_i, out_q = [], [], [], [], []
    for chop, chop_level in zip((0, 1), chop_levels):
        for level in signal_levels:
            for point in range(points):
                theta = 2 * math.pi * (point + 0.5) / points
                core = 0.08 * (1 if chop == 0 else -1)
                fraction.append((point + 0.5) / points - 0.5 + offset)
                signal.append(level)
                state.append(chop_level)
                out_i.append(2 * level * math.sin(theta) + core + 0.003)
                out_q.append(2 * ratio * level * math.cos(theta + math.radians(skew_deg)) - core + 0.002)
    columns = [stepped_record(column, hold, settle=2e-6) for column in (fraction, signal, state, out_i, out_q)]
    names = ("time", "v(fraction)", "v(level)", "chop_state", "v(outip,outin)", "v(outqp,outqn)")
    rows = np.column_stack([columns[0][0]] + [record for _, record in columns])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def read_tester_rows(path):
    from luzquad import post
    return post.stair_points(measure.read_wrdata(path), 16, 2, 0.5, -1.0, 40e-6, 0)


def test_tester_record_gives_the_trim_its_points(tmp_path):
    from luzquad import trim
    write_tester_record(tmp_path / "quadrature.dat", skew_deg=0.4, ratio=1.03)
    rows = read_tester_rows(tmp_path / "quadrature.dat")
    assert rows.shape == (64, 5)
    assert list(rows[:, 2]) == [0] * 32 + [1] * 32
    _, _, sine_phase, _, skew, ratio = trim.shape_figures(rows)
    assert skew == pytest.approx(0.4, abs=1e-4)
    assert sine_phase == pytest.approx(0.0, abs=1e-4)
    assert ratio == pytest.approx(1.03, abs=1e-5)
    write_tester_record(tmp_path / "quadrature.dat", skew_deg=-0.4)
    assert trim.shape_figures(read_tester_rows(tmp_path / "quadrature.dat"))[4] == pytest.approx(-0.4, abs=1e-4)


def test_plus_full_scale_record_gives_the_evaluation_its_points(tmp_path):
    from luzquad import post, trim
    write_tester_record(tmp_path / "quadrature.dat", skew_deg=-0.3, ratio=0.98, signal_levels=(0.5,))
    rows = post.stair_points(measure.read_wrdata(tmp_path / "quadrature.dat"), 16, 1, 0.5, -1.0, 40e-6, 0)
    assert rows.shape == (32, 5)
    assert list(rows[:, 2]) == [0] * 16 + [1] * 16
    _, _, sine_phase, _, skew, ratio = trim.plus_shape_figures(rows)
    assert skew == pytest.approx(-0.3, abs=1e-4)
    assert sine_phase == pytest.approx(0.0, abs=1e-4)
    assert ratio == pytest.approx(0.98, abs=1e-5)

    # a run that kept both input levels is out of step with the evaluation's grid
    write_tester_record(tmp_path / "quadrature.dat")
    with pytest.raises(MeasureError, match="out of step"):
        post.stair_points(measure.read_wrdata(tmp_path / "quadrature.dat"), 16, 1, 0.5, -1.0, 40e-6, 0)


def test_tester_record_out_of_step_or_without_a_chop(tmp_path):
    for arguments, words in (({"signal_levels": (-0.5, 0.5)}, "out of step"), ({"offset": 0.5 / 16}, "out of step"),
                             ({"chop_levels": (0.0, 0.0)}, "never changed"), ({"chop_levels": (0.0, 0.5)}, "neither")):
        write_tester_record(tmp_path / "quadrature.dat", **arguments)
        with pytest.raises(MeasureError, match=words):
            read_tester_rows(tmp_path / "quadrature.dat")


def test_range_since_skips_start_up_in_either_order():
    time = np.linspace(0, 200e-6, 201)
    first = np.where(time < 50e-6, -0.9, 0.6 + 0.1 * np.sin(2e5 * time))
    second = np.where(time < 50e-6, 2.0, 0.65 + 0.05 * np.cos(2e5 * time))
    least, greatest = measure.range_since(time, [first, second], 110e-6)
    assert least == pytest.approx(0.5, abs=2e-3) and greatest == pytest.approx(0.7, abs=2e-3)
    assert measure.range_since(time, [second, first], 110e-6) == (least, greatest)
    assert measure.range_since(time, [first, second], 0)[0] == pytest.approx(-0.9)
    with pytest.raises(MeasureError):
        measure.range_since(time, [first], 300e-6)
    with pytest.raises(MeasureError):
        measure.range_since(time, [], 0)


def _emitter_base_record(tail, bases):
    prefix = "v(xdut.xcore.xopen"
    record = {"time": np.array([0.0, 1e-6, 2e-6])}
    for name in ("tsa", "tsb", "tca", "tcb"):
        record[f"{prefix}.{name})"] = np.asarray(tail, dtype=float)
    for name in post.SINE_BASES + post.COSINE_BASES:
        record[f"{prefix}.xshaper.{name})"] = np.asarray(bases, dtype=float)
    return record


def test_reverse_emitter_base_takes_the_lowest_base_of_each_core():
    record = _emitter_base_record([0.2, 2.1, 0.4], [1.0, 0.9, 1.2])
    record["v(xdut.xcore.xopen.xshaper.st3)"] = np.array([1.0, 0.7, 1.2])
    assert post.reverse_emitter_base(record) == pytest.approx(1.4)
    # cores in operation: emitters a Vbe below their bases
    assert post.reverse_emitter_base(_emitter_base_record([0.3, 0.3, 0.3], [1.0, 1.0, 1.0])) == pytest.approx(-0.7)


def test_reverse_emitter_base_refuses_a_missing_node():
    record = _emitter_base_record([0.3, 0.3, 0.3], [1.0, 1.0, 1.0])
    del record["v(xdut.xcore.xopen.xshaper.ct2)"]
    with pytest.raises(MeasureError):
        post.reverse_emitter_base(record)


CORE_PAIRS = [f"v(xdut.xcore.xopen.xshaper.{collector},xdut.xcore.xopen.{tail})"
              for tail in ("tsa", "tsb", "tca", "tcb") for collector in (("sp", "sn") if tail[1] == "s" else ("cp", "cn"))]
VBE_R = "v(xdut.xcore.xopen.xvi.qcc)"
DIODE = "v(xdut.xcore.xopen.diode,xdut.xcore.xopen.bot)"


def write_channel_record(path, core=0.8, vbe_r=1.2, diode=0.75, start_up=2.5, frequency=10e3, start=10e-6):
    """A channel record of an ideal channel (G = 1 V) at 0 and then 120 degrees, with the given
    collector-emitter voltages after the first cycle and start_up before it."""
    period = 1 / frequency
    time = np.linspace(0, start + 7 * period, 14001)
    switch = start + 3 * period
    phase = np.where(time < switch, 0.0, 120.0)
    columns = {"time": time,
               "v(outip,outin)": np.cos(np.radians(phase)),
               "v(outqp,outqn)": np.sin(np.radians(phase)),
               "v(inp,inn)": 0.5 * np.sin(2 * np.pi * frequency * (time - start) + np.radians(phase))}
    settled = time >= start + period
    for names, value in ((CORE_PAIRS, core), ([VBE_R], vbe_r), ([DIODE], diode)):
        for number, name in enumerate(names):
            columns[name] = np.where(settled, value - 0.01 * number, start_up)
    path.write_text(" ".join(columns) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                            for row in np.column_stack(list(columns.values()))) + "\n")


def channel_figures(tmp_path, monkeypatch, capsys, **voltages):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_channel_record(tmp_path / "channel.dat", **voltages)
    assert post.main(["channel"]) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def test_channel_collector_emitter_range_covers_every_npn13g2(tmp_path, monkeypatch, capsys):
    figures = channel_figures(tmp_path, monkeypatch, capsys, core=0.8, vbe_r=1.7, diode=0.75)
    assert figures["error_pct"] == pytest.approx(0, abs=0.01)
    assert figures["vce_max_v"] == pytest.approx(1.7, abs=1e-9)
    assert figures["vce_min_v"] == pytest.approx(0.73, abs=1e-9)

    # the worst from each group in turn, and the start-up left out
    figures = channel_figures(tmp_path, monkeypatch, capsys, core=1.6, vbe_r=0.6, diode=0.75)
    assert figures["vce_max_v"] == pytest.approx(1.6, abs=1e-9)
    assert figures["vce_min_v"] == pytest.approx(0.6, abs=1e-9)
    figures = channel_figures(tmp_path, monkeypatch, capsys, core=0.8, vbe_r=0.6, diode=1.55)
    assert figures["vce_max_v"] == pytest.approx(1.55, abs=1e-9)


def test_channel_refuses_a_missing_or_extra_collector_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    write_channel_record(tmp_path / "channel.dat")
    record = measure.read_wrdata(tmp_path / "channel.dat")
    assert [len(columns) for columns in post.collector_emitter_groups(record).values()] == [8, 1, 1]
    for name in (VBE_R, DIODE, CORE_PAIRS[3]):
        short = dict(record)
        del short[name]
        with pytest.raises(MeasureError, match="collector-emitter"):
            post.collector_emitter_groups(short)
    record["v(xdut.xcore.xopen.xshaper.sp,xdut.xcore.xopen.xshaper.snear)"] = record[CORE_PAIRS[0]]
    with pytest.raises(MeasureError, match="9 of the 8"):
        post.collector_emitter_groups(record)
    del record["v(xdut.xcore.xopen.xshaper.sp,xdut.xcore.xopen.xshaper.snear)"]
    del record[DIODE]
    path = tmp_path / "channel.dat"
    path.write_text(" ".join(record) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row)
                                                         for row in np.column_stack(list(record.values()))) + "\n")
    assert post.main(["channel"]) == 1
    assert "cascode gate diode" in capsys.readouterr().err
