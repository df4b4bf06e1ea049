# Trim procedure tests

import math
from dataclasses import dataclass, field, replace

import numpy as np
import pytest

from luzquad import trim
from luzquad.trim import CODES, TrimError

POSITIONS = 6
MODULATION = 12 / 20
# estimator residual of the quadrature budget
ESTIMATOR_DEG = 0.05
# the procedure's own error on shapes without mismatch, in steps over the half step of rounding
ESTIMATOR_STEPS = 0.1


def gilbert(angle, alpha, areas):
    """Alternating collector sum of six positions on an interbase ladder, over the tail current."""
    position = np.arange(1, POSITIONS + 1)
    exponent = alpha * (position - 1) * ((POSITIONS - position) / 2 + np.asarray(angle, float)[..., None] / np.pi)
    weight = areas * np.exp(exponent - exponent.max(axis=-1, keepdims=True))
    return (-1) ** (POSITIONS // 2) * np.sum((-1) ** position * weight, axis=-1) / np.sum(weight, axis=-1)


@dataclass(frozen=True)
class Part:
    """A synthetic shaper pair. Figures hold at the mid codes, and every code moves the part by its
    own step and sign from the trim table."""
    alpha: float = 3.0
    span_error_pct: float = 0.0
    sine_offset_deg: float = 0.0
    cosine_offset_deg: float = 0.0
    ratio: float = 1.0
    amplitude: float = 2.0
    core_offset: float = 0.12
    fixed_offset: float = 0.03
    mismatch: float = 0.0
    seed: int = 1
    areas: tuple = field(init=False, default=())

    def __post_init__(self):
        draws = 1 + self.mismatch * np.random.default_rng(self.seed).standard_normal((4, POSITIONS))
        object.__setattr__(self, "areas", tuple(map(tuple, draws)))

    def settings(self, codes):
        moved = {name: CODES[name].sign * CODES[name].step * (codes.get(name, CODES[name].mid) - CODES[name].mid) for name in CODES}
        return (self.span_error_pct + moved["INDEX"], self.sine_offset_deg + moved["PHASE"], self.cosine_offset_deg + moved["QUAD"],
                self.ratio * (1 + moved["QGAIN"] / 100))

    def cores(self, fractions, codes):
        """Collector sums of the sine and cosine cores A and B, over the tail current."""
        span, sine_offset, cosine_offset, _ = self.settings(codes)
        angle = 2 * np.pi * np.asarray(fractions) * (1 + span / 100)
        # the ladder period follows the tap currents, so alpha falls as the span error rises
        alpha = self.alpha * (1 + self.span_error_pct / 100) / (1 + span / 100)
        sine = [gilbert(angle + math.radians(sine_offset), alpha, np.array(areas)) for areas in self.areas[:2]]
        cosine = [gilbert(angle + math.pi / 2 + math.radians(cosine_offset), alpha, np.array(areas)) for areas in self.areas[2:]]
        return sine, cosine, 2 * math.exp(-math.pi ** 2 / (2 * self.alpha))

    def shapes(self, fractions, codes):
        (sine_a, sine_b), (cosine_a, cosine_b), efficiency = self.cores(fractions, codes)
        scale = self.amplitude / (2 * efficiency)
        ratio = self.settings(codes)[3]
        return scale * (sine_a + sine_b), ratio * scale * (cosine_a + cosine_b)

    def points(self, codes=None, fractions=None):
        codes = codes or {}
        fractions = trim.FRACTIONS if fractions is None else np.asarray(fractions)
        (sine_a, sine_b), (cosine_a, cosine_b), efficiency = self.cores(fractions, codes)
        scale = self.amplitude / (2 * efficiency * MODULATION)
        ratio = self.settings(codes)[3]
        theta = 2 * np.pi * (fractions + 0.5)
        rows = []
        for chop in (0, 1):
            polarity = 1 if chop == 0 else -1
            for signal in (trim.FULL_SCALE, -trim.FULL_SCALE):
                current = MODULATION * signal / trim.FULL_SCALE
                # the V/I's even-order term and the ramp feedthrough do not change with the input sign
                even = 0.01 * current ** 2
                out_i = (scale * (polarity * (sine_a - sine_b) + (current + even) * (sine_a + sine_b))
                         + polarity * self.core_offset * (1 + 0.3 * np.sin(theta)) + self.fixed_offset * (1 + np.cos(theta)))
                out_q = (ratio * scale * (polarity * (cosine_a - cosine_b) + (current + even) * (cosine_a + cosine_b))
                         - polarity * self.core_offset * (1 + 0.3 * np.cos(theta)) + self.fixed_offset * (1 - np.sin(theta)))
                for fraction, value_i, value_q in zip(fractions, out_i, out_q):
                    rows.append((fraction, signal, chop, value_i, value_q))
        return np.array(rows)


def true_figures(part, codes):
    """Sine phase, skew and ratio of the part's continuous shapes, and its span error."""
    fractions = (np.arange(4096) + 0.5) / 4096 - 0.5
    theta = 2 * np.pi * (fractions + 0.5)
    sine, cosine = part.shapes(fractions, codes)
    sine_phase = math.degrees(math.atan2(np.mean(sine * np.cos(theta)), np.mean(sine * np.sin(theta))))
    cosine_phase = math.degrees(math.atan2(-np.mean(cosine * np.sin(theta)), np.mean(cosine * np.cos(theta))))
    ratio = math.hypot(np.mean(cosine * np.sin(theta)), np.mean(cosine * np.cos(theta))) / \
        math.hypot(np.mean(sine * np.sin(theta)), np.mean(sine * np.cos(theta)))
    return {"INDEX": part.settings(codes)[0], "PHASE": sine_phase, "QUAD": cosine_phase - sine_phase, "QGAIN": 100 * (ratio - 1)}


def ideal_codes(part):
    """Codes, as real numbers, that null each figure of a part without mismatch."""
    return {"INDEX": CODES["INDEX"].mid - part.span_error_pct / (CODES["INDEX"].sign * CODES["INDEX"].step),
            "PHASE": CODES["PHASE"].mid - part.sine_offset_deg / (CODES["PHASE"].sign * CODES["PHASE"].step),
            "QUAD": CODES["QUAD"].mid - part.cosine_offset_deg / (CODES["QUAD"].sign * CODES["QUAD"].step),
            "QGAIN": CODES["QGAIN"].mid + (1 / part.ratio - 1) * 100 / (CODES["QGAIN"].sign * CODES["QGAIN"].step)}


def part_needing(name, code, **settings):
    """A part without mismatch whose ideal code for name is code, the others at mid."""
    step, sign, mid = CODES[name].step, CODES[name].sign, CODES[name].mid
    moved = -sign * step * (code - mid)
    figure = {"INDEX": "span_error_pct", "PHASE": "sine_offset_deg", "QUAD": "cosine_offset_deg"}
    if name == "QGAIN":
        return Part(ratio=1 / (1 - moved / 100), **settings)
    return Part(**{figure[name]: moved}, **settings)


def residual_steps(part, codes):
    """Each figure of the part at codes, in steps of its own code."""
    return {name: abs(value) / CODES[name].step for name, value in true_figures(part, codes).items()}


def typical_parts(count=10, mismatch=0.0):
    random = np.random.default_rng(20)
    return [Part(alpha=random.uniform(2.8, 3.2), span_error_pct=random.normal(0, 1.28), sine_offset_deg=random.normal(0, 0.6),
                 cosine_offset_deg=random.normal(0, 1.1), ratio=random.normal(1, 0.013), mismatch=mismatch, seed=number)
            for number in range(count)]


def worst_steps(parts):
    worst = {name: 0.0 for name in CODES}
    for part in parts:
        steps = residual_steps(part, trim.codes_from_points(part.points()).codes)
        worst = {name: max(worst[name], steps[name]) for name in CODES}
    return worst


def test_ideal_part_reads_mid_codes_so_angles_count_from_the_wrap():
    # a DFT on k/16 angles would read both phases 11.25 degrees early and leave PHASE far from mid
    result = trim.codes_from_points(Part().points())
    print(f"ideal part: {result.codes}")
    assert result.codes == {name: code.mid for name, code in CODES.items()}
    assert result.sine_phase_deg == pytest.approx(0.0, abs=1e-9)
    assert abs(result.skew_deg) < ESTIMATOR_DEG
    assert result.span_error_pct == pytest.approx(0.0, abs=0.1 * CODES["INDEX"].step)
    assert result.sine_amplitude == pytest.approx(Part().amplitude, rel=0.01)


def test_typical_parts_trim_to_within_half_a_step_worst_in_both_orders():
    parts = typical_parts()
    forward, backward = worst_steps(parts), worst_steps(parts[::-1])
    print(f"worst residual in steps over {len(parts)} parts: {forward}")
    assert forward == backward
    for name, steps in forward.items():
        assert steps <= 0.5 + ESTIMATOR_STEPS, name


def test_codes_recovered_within_half_a_step_of_the_ideal():
    for part in typical_parts(6):
        codes = trim.codes_from_points(part.points()).codes
        for name, ideal in ideal_codes(part).items():
            assert abs(codes[name] - ideal) <= 0.5 + ESTIMATOR_STEPS, (name, codes[name], ideal)


def test_prediction_matches_the_part_retrimmed_so_steps_and_signs_are_applied_once():
    # a doubled step or a swapped sign leaves the retrimmed part far from the predicted residual
    for part in typical_parts(6) + [Part(span_error_pct=3.0, sine_offset_deg=-2.2, cosine_offset_deg=3.1, ratio=0.96)]:
        first = trim.codes_from_points(part.points())
        again = trim.codes_from_points(part.points(first.codes), first.codes)
        assert again.span_error_pct == pytest.approx(first.residual_span_error_pct, abs=0.05 * CODES["INDEX"].step)
        assert again.sine_phase_deg == pytest.approx(first.residual_sine_phase_deg, abs=0.05 * CODES["PHASE"].step)
        assert again.skew_deg == pytest.approx(first.residual_skew_deg, abs=0.1 * CODES["QUAD"].step)
        assert 100 * again.ratio == pytest.approx(100 * first.residual_ratio, abs=0.15 * CODES["QGAIN"].step)
        for name in CODES:
            assert abs(again.codes[name] - first.codes[name]) <= 1


@pytest.mark.parametrize("name", list(CODES))
def test_one_code_moves_each_measured_figure_by_its_table_step(name):
    # a measured angle off by a factor of two, or a figure of the wrong sign, shows here
    part, low, high = Part(), {name: CODES[name].mid - 4}, {name: CODES[name].mid + 4}
    figures = []
    for codes in (low, high):
        result = trim.codes_from_points(part.points(codes), codes)
        figures.append({"INDEX": result.span_error_pct, "PHASE": result.sine_phase_deg, "QUAD": result.skew_deg,
                        "QGAIN": 100 * result.ratio}[name])
    assert (figures[1] - figures[0]) / 8 == pytest.approx(CODES[name].sign * CODES[name].step, rel=0.03)


@pytest.mark.parametrize("name", list(CODES))
def test_codes_at_both_ends_so_a_doubled_step_or_swapped_sign_misses_them(name):
    top = CODES[name].top
    for ideal, expected in ((0.2, 0), (top - 0.2, top)):
        assert trim.codes_from_points(part_needing(name, ideal).points()).codes[name] == expected


@pytest.mark.parametrize("name", list(CODES))
def test_a_code_that_would_leave_its_range_is_refused(name):
    for ideal in (-0.8, CODES[name].top + 0.8):
        with pytest.raises(TrimError, match=f"{name} needs code"):
            trim.codes_from_points(part_needing(name, ideal).points())


def test_span_error_of_2_4_percent_keeps_the_sine_phase_inside_the_estimator_budget():
    for span in (2.4, -2.4):
        for offset in (-2.0, 0.0, 2.0):
            part = Part(span_error_pct=span, sine_offset_deg=offset)
            result = trim.codes_from_points(part.points())
            untrimmed = true_figures(part, result.used)["PHASE"]
            trimmed = true_figures(part, result.codes)["PHASE"]
            print(f"span {span:+} percent, offset {offset:+} deg: sine phase read {result.sine_phase_deg:+.4f}, "
                  f"true {untrimmed:+.4f}, after trim {trimmed:+.4f}")
            assert abs(result.sine_phase_deg - untrimmed) <= ESTIMATOR_DEG
            assert abs(trimmed) <= CODES["PHASE"].step / 2 + ESTIMATOR_DEG


def test_points_with_one_on_the_wrap_are_refused():
    # a grid half a step early puts its first point on the wrap
    early = Part().points(fractions=np.arange(trim.POINTS) / trim.POINTS - 0.5)
    with pytest.raises(TrimError, match="off the 16-point grid"):
        trim.codes_from_points(early)


def test_exchanged_input_signs_turn_the_sine_by_180_degrees_and_are_refused():
    points = Part().points()
    points[:, 1] = -points[:, 1]
    with pytest.raises(TrimError, match="PHASE needs code"):
        trim.codes_from_points(points)


def test_exchanged_chop_states_leave_every_code_because_the_shapes_average_both():
    part = typical_parts(1)[0]
    points = part.points()
    exchanged = points.copy()
    exchanged[:, 2] = 1 - exchanged[:, 2]
    assert trim.codes_from_points(exchanged) == trim.codes_from_points(points)


def test_offsets_that_flip_with_chop_or_ignore_the_input_leave_the_codes():
    part = typical_parts(2)[1]
    quiet = trim.codes_from_points(replace(part, core_offset=0.0, fixed_offset=0.0).points())
    loud = trim.codes_from_points(replace(part, core_offset=0.4, fixed_offset=0.2).points())
    assert loud.codes == quiet.codes
    assert loud.sine_phase_deg == pytest.approx(quiet.sine_phase_deg, abs=1e-9)
    assert loud.ratio == pytest.approx(quiet.ratio, rel=1e-9)


def test_codes_used_for_the_points_are_taken_into_account():
    part = Part(span_error_pct=-0.87, sine_offset_deg=0.57, cosine_offset_deg=-1.3, ratio=1.0236)
    from_mid = trim.codes_from_points(part.points())
    used = {"INDEX": 9, "PHASE": 50, "QUAD": 3, "QGAIN": 27}
    from_elsewhere = trim.codes_from_points(part.points(used), used)
    assert from_elsewhere.used == used
    assert from_elsewhere.codes == from_mid.codes


def test_span_error_sign_follows_the_ramp():
    # a ramp longer than one period reads a positive span error
    assert trim.codes_from_points(Part(span_error_pct=1.5).points()).span_error_pct == pytest.approx(1.5, abs=0.02)


def retrim(part):
    codes = trim.codes_from_points(part.points()).codes
    return codes, trim.codes_from_points(part.points(codes), codes)


def test_mismatched_parts_move_at_most_one_code_in_a_second_pass():
    for part in typical_parts(16, mismatch=0.025):
        codes, again = retrim(part)
        for name in CODES:
            assert abs(again.codes[name] - codes[name]) <= 1, name


@pytest.mark.xfail(strict=True, reason="with the kit's area mismatch over 16 instances, INDEX also moves the "
                   "measured Q/I ratio, sine phase and skew by amounts that one pass can't see, so a large span "
                   "error leaves the ratio past half a QGAIN step")
def test_mismatched_parts_with_large_span_errors_retrim_to_within_half_a_step():
    random = np.random.default_rng(30)
    worst = {name: 0.0 for name in CODES}
    for number in range(10):
        part = Part(span_error_pct=random.choice((-1, 1)) * random.uniform(2.0, 3.5), mismatch=0.025, seed=50 + number)
        _, again = retrim(part)
        read = {"INDEX": again.span_error_pct, "PHASE": again.sine_phase_deg, "QUAD": again.skew_deg, "QGAIN": 100 * (again.ratio - 1)}
        worst = {name: max(worst[name], abs(read[name]) / CODES[name].step) for name in CODES}
    print(f"worst figure after trim, in steps: {worst}")
    for name, steps in worst.items():
        assert steps <= 0.5 + ESTIMATOR_STEPS, name


def test_garbled_points_are_refused():
    good = Part().points()
    cases = {"missing": (np.delete(good, 5, axis=0), "1 of 64 points missing"),
             "repeated": (np.vstack((good, good[7])), "repeats"),
             "not finite": (good.copy(), "not finite"),
             "off the grid": (good.copy(), "off the 16-point grid"),
             "signal level": (good.copy(), "not plus or minus full scale"),
             "chop state": (good.copy(), "neither 0 nor 1"),
             "supply": (good.copy(), "beyond the supply"),
             "columns": (good[:, :4], "rows of five numbers")}
    cases["not finite"][0][3, 4] = np.nan
    cases["off the grid"][0][9, 0] += 2e-6
    cases["signal level"][0][11, 1] = 0.45
    cases["chop state"][0][12, 2] = 2
    cases["supply"][0][13, 3] = -4.2
    for label, (points, message) in cases.items():
        print(f"garbled: {label}")
        with pytest.raises(TrimError, match=message):
            trim.codes_from_points(points)


def test_flat_shape_has_no_fundamental():
    flat = Part().points()
    flat[:, 3] = 0.2
    with pytest.raises(TrimError, match="sine shape has no fundamental"):
        trim.codes_from_points(flat)
    doubled = Part().points()
    theta = 2 * np.pi * (doubled[:, 0] + 0.5)
    doubled[:, 4] = doubled[:, 1] * 2 * np.cos(2 * theta)
    with pytest.raises(TrimError, match="cosine shape has no fundamental"):
        trim.codes_from_points(doubled)


def test_used_codes_are_checked():
    with pytest.raises(TrimError, match="no code named"):
        trim.codes_from_points(Part().points(), {"GAIN": 3})
    with pytest.raises(TrimError, match="PHASE code 64"):
        trim.codes_from_points(Part().points(), {"PHASE": 64})


def write_points(path, points, header=True):
    lines = ["# points of one trim pass"] + (["fraction signal chop out_i out_q"] if header else [])
    lines += [f"{row[0]:.6f} {row[1]:+.3f} {int(row[2])} {row[3]:.9f} {row[4]:.9f}  # point {number}" for number, row in enumerate(points)]
    path.write_text("\n".join(lines) + "\n")


def test_read_points_with_and_without_header(tmp_path):
    points = Part(cosine_offset_deg=1.0).points()
    for header in (True, False):
        path = tmp_path / f"points_{header}.txt"
        write_points(path, points, header)
        assert trim.read_points(path) == pytest.approx(points, abs=1e-6)


def test_read_points_refuses_garbled_files(tmp_path):
    path = tmp_path / "points.txt"
    write_points(path, Part().points())
    lines = path.read_text().splitlines()
    for label, line, message in (("unparsable", "0.03125 +0.5 0 x1.2 0.3", "points.txt:5: unreadable number"),
                                 ("short", "0.03125 +0.5 0 1.2", "points.txt:5: 4 columns"),
                                 ("late header", "fraction signal chop out_i out_q", "points.txt:5: unreadable number")):
        print(f"garbled file: {label}")
        path.write_text("\n".join(lines[:4] + [line] + lines[4:]) + "\n")
        with pytest.raises(TrimError, match=message):
            trim.read_points(path)
    path.write_text("# nothing\n")
    with pytest.raises(TrimError, match="no points"):
        trim.read_points(path)
    with pytest.raises(TrimError, match="missing.txt"):
        trim.read_points(tmp_path / "missing.txt")


def test_command_line_end_to_end(tmp_path, capsys):
    part = Part(span_error_pct=0.9, sine_offset_deg=-0.8, cosine_offset_deg=1.2, ratio=0.985)
    used = {"INDEX": 18, "PHASE": 30, "QUAD": 16, "QGAIN": 12}
    path = tmp_path / "points.txt"
    write_points(path, part.points(used))
    expected = trim.codes_from_points(trim.read_points(path), used)

    print("command line: good points")
    capsys.readouterr()
    assert trim.main([str(path), "--used", ",".join(f"{name}={code}" for name, code in used.items())]) == 0
    output = capsys.readouterr()
    figures = dict(line.split(" = ") for line in output.out.splitlines())
    for name, code in expected.codes.items():
        assert figures[f"{name.lower()}_code"] == str(code)
    assert float(figures["skew_deg"]) == pytest.approx(expected.skew_deg, abs=1e-4)
    assert float(figures["span_error_pct"]) == pytest.approx(expected.span_error_pct, abs=1e-4)

    print("command line: a missing point")
    capsys.readouterr()
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:10] + lines[11:]) + "\n")
    assert trim.main([str(path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("trim: 1 of 64 points missing")

    print("command line: usage")
    assert trim.main([]) == 2
    assert trim.main([str(path), "--used", "PHASE=70"]) == 2
    assert trim.main([str(path), "--used", "GAIN=3"]) == 2



@pytest.mark.parametrize("name", list(CODES))
def test_a_code_out_of_range_is_held_at_its_end_only_when_asked(name):
    print(f"checking that a part past the {name} range is clamped on request")
    for ideal, end in ((-1.8, 0), (CODES[name].top + 1.8, CODES[name].top)):
        result = trim.codes_from_points(part_needing(name, ideal).points(), clamp=True)
        assert result.codes[name] == end
        assert len(result.clamped) == 1 and result.clamped[0].startswith(f"{name} needs code")
    assert trim.codes_from_points(Part().points(), clamp=True).clamped == ()


def plus_points(skew_deg=0.0, sine_phase_deg=0.0, ratio=1.0, second_pct=0.0, offset=0.0, core=0.12):
    """32 points of ideal shapes at plus full scale: a sine of 2 V, a cosine turned by the skew and
    scaled by the ratio, a second harmonic on the sine, a constant and a core offset that flips with
    the chop state and has a shape of its own."""
    rows = []
    theta = 2 * np.pi * (trim.FRACTIONS + 0.5)
    for chop in (0, 1):
        polarity = 1 if chop == 0 else -1
        sine_angle = theta + math.radians(sine_phase_deg)
        out_i = 2 * np.sin(sine_angle) + 0.02 * second_pct * np.cos(2 * sine_angle) + offset + polarity * core * (1 + 0.3 * np.cos(theta))
        out_q = 2 * ratio * np.cos(sine_angle + math.radians(skew_deg)) + offset - polarity * core * (1 + 0.3 * np.sin(theta))
        rows += [(fraction, trim.FULL_SCALE, chop, value_i, value_q) for fraction, value_i, value_q in zip(trim.FRACTIONS, out_i, out_q)]
    return np.array(rows)


def test_plus_full_scale_figures_have_known_answers():
    # a doubled angle, a swapped sign or one chop state alone misses these by far more than the tolerance
    for skew, phase, ratio in ((0.4, 0.0, 1.0), (-0.4, 1.1, 0.97), (2.5, -0.7, 1.03)):
        print(f"plus full scale: skew {skew:+} deg, sine phase {phase:+} deg, ratio {ratio}")
        sine, cosine, sine_phase, cosine_phase, read_skew, read_ratio = trim.plus_shape_figures(
            plus_points(skew, phase, ratio, offset=0.05))
        assert read_skew == pytest.approx(skew, abs=1e-9)
        assert sine_phase == pytest.approx(phase, abs=1e-9)
        assert cosine_phase == pytest.approx(phase + skew, abs=1e-9)
        assert read_ratio == pytest.approx(ratio, rel=1e-9)
        assert np.mean(sine) == pytest.approx(0.0, abs=1e-12)
        assert np.max(np.abs(sine - 2 * np.sin(2 * np.pi * (trim.FRACTIONS + 0.5) + math.radians(phase)))) < 1e-9


def test_plus_full_scale_shapes_give_the_harmonics_and_pins_error():
    from luzquad import measure, post
    sine, cosine, *_ = trim.plus_shape_figures(plus_points(second_pct=1.0, offset=-0.2))
    assert measure.thd_percent(sine, highest=7) == pytest.approx(1.0, rel=1e-6)
    assert measure.thd_percent(cosine, highest=7) == pytest.approx(0.0, abs=1e-6)
    assert post.pins_error(sine, cosine) == pytest.approx(0.0, abs=1e-6)


def test_plus_full_scale_reads_the_tester_figures_of_a_part_whose_even_part_is_constant():
    part = replace(typical_parts(3, mismatch=0.025)[2], fixed_offset=0.0)
    points = part.points()
    full = trim.shape_figures(points)
    plus = trim.plus_shape_figures(points[points[:, 1] > 0])
    for name, number in (("sine phase", 2), ("cosine phase", 3), ("skew", 4)):
        assert plus[number] == pytest.approx(full[number], abs=1e-9), name
    assert plus[5] == pytest.approx(full[5], rel=1e-9)


def test_garbled_plus_full_scale_points_are_refused():
    good = plus_points(0.3)
    minus = good.copy()
    minus[:, 1] = -trim.FULL_SCALE
    one_state = good.copy()
    one_state[16:, 2] = 0
    cases = {"missing": (np.delete(good, 20, axis=0), "1 of 32 points missing"),
             "repeated": (np.vstack((good, good[3])), "repeats"),
             "one chop state": (one_state, "repeats"),
             "minus full scale": (np.vstack((good, minus)), "not plus full scale"),
             "not finite": (good.copy(), "not finite"),
             "off the grid": (good.copy(), "off the 16-point grid"),
             "signal level": (good.copy(), "not plus full scale"),
             "chop state": (good.copy(), "neither 0 nor 1"),
             "columns": (good[:, :4], "rows of five numbers")}
    cases["not finite"][0][3, 3] = np.inf
    cases["off the grid"][0][9, 0] -= 2e-6
    cases["signal level"][0][11, 1] = 0.25
    cases["chop state"][0][12, 2] = 0.5
    for label, (points, message) in cases.items():
        print(f"garbled plus full scale points: {label}")
        with pytest.raises(TrimError, match=message):
            trim.plus_shape_figures(points)
