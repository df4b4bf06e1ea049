# Logic bench tests

import math

import numpy as np
import pytest

from luzquad import logic, register, trim
from luzquad.logic import LogicError

MID = dict(register.MID_CODES)

RESET_OUTPUT = """checked reset asserted, inputs unknown
checked reset released
unknown_outputs = 2
reset_errors = 0
benches/logic/reset_test.sv:70: $finish called at 620000 (1ps)
"""


def test_reset_output():
    assert logic.parse_reset_output(RESET_OUTPUT) == (2, 0)
    with pytest.raises(LogicError, match="did not reach its end"):
        logic.parse_reset_output(RESET_OUTPUT.replace("$finish", "stopped"))
    with pytest.raises(LogicError, match="found 2"):
        logic.parse_reset_output(RESET_OUTPUT + "unknown_outputs = 0\n")
    with pytest.raises(LogicError, match="reset_errors"):
        logic.parse_reset_output(RESET_OUTPUT.replace("reset_errors = 0", "reset_errors = x"))


def test_chop_state_counts_edges_since_reset():
    plan = logic.Plan(ref_edges=[2e-6, 3e-6, 4e-6, 8e-6], reset_pulses=[(0.5e-6, 1e-6), (5e-6, 6e-6)])
    assert [logic.chop_state(plan, time) for time in (1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6, 7e-6, 9e-6)] == [0, 1, 0, 1, 0, 1]
    with pytest.raises(LogicError):
        logic.chop_state(plan, 0.2e-6)


def test_expected_moves():
    moves = logic.expected_moves(dict(MID, QGAIN=27, PHASE=9, QUAD=5, INDEX=26))
    assert moves["ratio"] == pytest.approx(11 * 0.00390625)
    assert moves["sine_phase"] == pytest.approx(23 * 0.096)
    assert moves["cosine_phase"] == pytest.approx(-11 * 0.258)
    assert moves["span_error"] == pytest.approx(100 * (1 / 1.0296 - 1))
    assert logic.expected_moves(MID) == {"sine_phase": 0, "cosine_phase": 0, "ratio": 0, "span_error": 0}


def synthetic_pass(sine_phase=0.0, cosine_phase=0.0, ratio=1.0, offset=0.08):
    """Rows of a pass from ideal shapes, the chop state adding the core offset with either sign."""
    angles = trim.ANGLES
    out_i = 0.9 * np.sin(angles + math.radians(sine_phase))
    out_q = 0.9 * ratio * np.cos(angles + math.radians(cosine_phase))
    rows = []
    for chop, sign in ((0, 1), (1, -1)):
        rows += [(fraction, trim.FULL_SCALE, chop, value_i + sign * offset, value_q - sign * offset)
                 for fraction, value_i, value_q in zip(trim.FRACTIONS, out_i, out_q)]
    return rows


def test_pass_figures_known_shapes():
    figures = logic.pass_figures(synthetic_pass(sine_phase=1.5, cosine_phase=-2.0, ratio=1.03))
    assert figures["sine_phase"] == pytest.approx(1.5, abs=1e-6)
    assert figures["cosine_phase"] == pytest.approx(-2.0, abs=1e-6)
    assert figures["ratio"] == pytest.approx(1.03, rel=1e-6)
    assert figures["span_error"] == pytest.approx(0, abs=1e-4)


def _failures(codes, **moved):
    checks = logic.Checks()
    reference = logic.pass_figures(synthetic_pass(sine_phase=0.2, cosine_phase=-0.1, ratio=0.99))
    shifted = dict(sine_phase=0.2, cosine_phase=-0.1, ratio=0.99)
    shifted["sine_phase"] += moved.get("sine_phase", 0)
    shifted["cosine_phase"] += moved.get("cosine_phase", 0)
    shifted["ratio"] *= 1 + moved.get("ratio", 0)
    logic.compare_figures(checks, "test", logic.pass_figures(synthetic_pass(**shifted)), reference, codes)
    return checks.failures


def test_compare_figures_accepts_the_right_moves():
    assert _failures(dict(MID, PHASE=9), sine_phase=23 * 0.096) == []
    assert _failures(dict(MID, QUAD=5), cosine_phase=-11 * 0.258) == []
    assert _failures(dict(MID, QGAIN=27), ratio=11 / 256) == []


def test_compare_figures_catches_a_step_off_a_sign_or_another_field():
    assert _failures(dict(MID, PHASE=10), sine_phase=23 * 0.096)
    assert _failures(dict(MID, PHASE=9), sine_phase=-23 * 0.096)
    assert _failures(dict(MID, QGAIN=26), ratio=11 / 256)
    assert _failures(dict(MID, QGAIN=27), ratio=22 / 256)
    failed = _failures(dict(MID, QUAD=5), sine_phase=-11 * 0.258)
    assert any("sine_phase" in text for text in failed) and any("cosine_phase" in text for text in failed)


def test_plan_reads_start_on_a_capture():
    plan = logic.build_plan()
    slots = {}
    for start, segment in plan.register_segments:
        for number, slot in enumerate(segment):
            slots[round(start + number * logic.BIT_PERIOD, 12)] = slot
    assert len(plan.reads) == 6
    for start, codes, label in plan.reads:
        assert slots[round(start, 12)] == (0, 1), label
    assert plan.reset_pulses[0][0] > 0
    assert [label for label, _, _ in plan.passes][0] == "mid codes after reset"


def test_stimulus_times_rise():
    text = logic.stimulus(logic.build_plan())
    assert text.rstrip().splitlines()[-1].startswith(".tran 10n")
    sources, name = {}, None
    for line in text.splitlines():
        if line.startswith("v"):
            name = line.split()[0]
            sources[name] = []
        elif line.startswith("+") and name:
            values = [float(word) for word in line[1:].replace(")", " ").split()]
            sources[name] += values[0::2]
    assert set(sources) == {"vtrim_sck_source", "vtrim_sdi_source", "vtrim_ld_source", "vrstn", "vref", "vrampp", "vrampn"}
    for name, times in sources.items():
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
