# Tests of the model's equations and its fit

import math

import numpy as np
import pytest

from luzquad import model
from luzquad.measure import MeasureError

CODES = {"INDEX": 17, "PHASE": 30, "QUAD": 15, "QGAIN": 18}


def test_gilbert_against_the_ladder_by_hand():
    # vertex at position 2 without base current: shares go as exp(alpha (roof - slope))
    alpha = 3.0
    u = [alpha * (j * (5 - j) / 2 - (j - 2.5) / 2) for j in range(6)]
    shares = np.exp(u) / np.sum(np.exp(u))
    expected = sum((-1) ** j * share for j, share in enumerate(shares))
    print(f"gilbert at the vertex on position 2: {expected:.6f}")
    assert model.gilbert(-math.pi / 2, alpha, 0.0)[0] == pytest.approx(expected, rel=1e-12)
    # eta of the design is near 0.39 at alpha = 3
    assert 0.35 < expected < 0.42


def test_gilbert_is_odd_and_base_current_lowers_it():
    x = np.linspace(-3, 3, 13)
    assert np.allclose(model.gilbert(-x, 2.9, 0.004), -model.gilbert(x, 2.9, 0.004), atol=1e-12)
    peak = model.gilbert(-math.pi / 2, 2.9, 0.0)[0]
    loaded = model.gilbert(-math.pi / 2, 2.9, 0.05)[0]
    print(f"peak without and with base current: {peak:.6f}, {loaded:.6f}")
    assert loaded < peak


def test_transfer_known_answer():
    volts = np.linspace(-0.6, 0.6, 25)
    current = 3e-12 + 24.8e-6 * volts + 1.5e-7 * volts ** 3
    fit = model.fit_transfer(volts, current)
    print(f"gm {fit.gm:.6g} A/V, g3 {fit.g3:.6g} A/V^3")
    assert fit.gm == pytest.approx(24.8e-6, rel=1e-9)
    assert fit.g3 == pytest.approx(1.5e-7, rel=1e-6)
    assert model.fit_transfer(volts, -current).gm == pytest.approx(-24.8e-6, rel=1e-9)


@pytest.mark.parametrize("volts, current", [
    (np.linspace(-0.2, 0.2, 9), np.linspace(-0.2, 0.2, 9) * 25e-6),
    (np.array([-0.5, 0.0, 0.5]), np.array([-1.0, 0.0, 1.0])),
    (np.linspace(-0.5, 0.5, 9), np.r_[np.ones(8), np.nan]),
    (np.linspace(-0.5, 0.5, 9), np.ones(8)),
])
def test_transfer_refuses_a_short_or_garbled_sweep(volts, current):
    with pytest.raises(MeasureError):
        model.fit_transfer(volts, current)


def _shapes(alpha, error, sine_phase, cosine_phase, sine_gain, cosine_gain, load, points=32, forward=0.999):
    fraction = model.half_step_fractions(points)
    sine = forward * sine_gain * model.gilbert(model.ladder_angle(fraction, error, sine_phase), alpha, load)
    cosine = forward * cosine_gain * model.gilbert(model.ladder_angle(fraction, error, cosine_phase, cosine=True), alpha, load)
    return sine, cosine


def test_shaper_fit_known_answer():
    sine, cosine = _shapes(2.9, 0.002, 0.4, -0.7, -1.003, -0.985, 0.0022)
    fit = model.fit_shapers(sine, cosine, 0.0022, forward=0.999)
    print(fit)
    assert fit.alpha == pytest.approx(2.9, rel=1e-5)
    assert fit.span_error == pytest.approx(0.002, abs=1e-7)
    assert fit.sine_phase == pytest.approx(0.4, abs=1e-4)
    assert fit.cosine_phase == pytest.approx(-0.7, abs=1e-4)
    assert fit.sine_gain == pytest.approx(-1.003, rel=1e-6)
    assert fit.cosine_gain == pytest.approx(-0.985, rel=1e-6)


def test_shaper_fit_keeps_the_sign_and_the_half_index():
    sine, cosine = _shapes(1.45, -0.001, 0.0, 0.0, 1.0, 1.0, 0.0, forward=1.0)
    fit = model.fit_shapers(sine, cosine, 0.0)
    assert fit.alpha == pytest.approx(1.45, rel=1e-5)
    assert fit.sine_gain == pytest.approx(1.0, rel=1e-6)
    assert abs(fit.sine_phase) < 1e-3


@pytest.mark.parametrize("sine, cosine", [
    (np.zeros(32), np.ones(32)),
    (np.r_[np.ones(31), np.nan], np.ones(32)),
    (np.ones(32), np.ones(31)),
    (np.ones(8), np.ones(8)),
])
def test_shaper_fit_refuses_garbled_shapes(sine, cosine):
    with pytest.raises(MeasureError):
        model.fit_shapers(sine, cosine, 0.002)


def test_pole_known_answer():
    frequency = np.logspace(3, 6, 31)
    response = -215.8e3 / (1 + 2j * np.pi * frequency * 2.13e-6)
    rt, tau = model.pole(frequency, response.real, response.imag)
    assert rt == pytest.approx(-215.8e3, rel=1e-9)
    assert tau == pytest.approx(2.13e-6, rel=1e-6)


def _records(truth):
    """Block records that a channel of the given parameters would give, with the cosine tails at
    0.98 of the sine tails and the Q amplifier at 1.01 of the I amplifier."""
    forward = truth.forward
    volts = np.linspace(-0.5, 0.5, 9)
    tail_ratio, amplifier_ratio = 0.98, 1.01

    def transfer(v):
        return truth.gm * v + truth.g3 * v ** 3
    collector = forward * truth.i0
    vi = {"v(vd)": volts, "i(vmsa)": truth.i0 + transfer(volts), "i(vmsb)": truth.i0 - transfer(volts),
          "i(vmca)": truth.i0 + tail_ratio * transfer(volts), "i(vmcb)": truth.i0 - tail_ratio * transfer(volts),
          "v(rspanp,rspann)": np.full(9, truth.span), "v(esa)": np.full(9, 1.0)}
    for side in "sc":
        for tap in range(1, 5):
            vi[f"i(vm{side}t{tap})"] = np.full(9, truth.itap)
    for name in ("sp", "sn", "cp", "cn"):
        vi[f"i(v{name})"] = np.full(9, collector)

    points = 32
    fraction = model.half_step_fractions(points)
    cosine_gain = truth.ratio * truth.shaper_gain / (tail_ratio * amplifier_ratio)
    sine = truth.shaper_gain * model.gilbert(model.ladder_angle(fraction, truth.span_error, truth.sine_phase), truth.alpha, truth.load)
    cosine = cosine_gain * model.gilbert(model.ladder_angle(fraction, truth.span_error, truth.sine_phase + truth.skew, cosine=True),
                                         truth.alpha, truth.load)
    rows = {key: [] for key in ("v(fraction)", "v(vd)", "i(vsp)", "i(vsn)", "i(vcp)", "i(vcn)",
                                "i(vmsa)", "i(vmsb)", "i(vmca)", "i(vmcb)")}
    for level in (-0.5, 0.5):
        tail, tail_cosine = transfer(level), tail_ratio * transfer(level)
        rows["v(fraction)"] += list(fraction)
        rows["v(vd)"] += [level] * points
        rows["i(vsp)"] += list(collector + forward * tail * sine)
        rows["i(vsn)"] += list(collector - forward * tail * sine)
        rows["i(vcp)"] += list(collector + forward * tail_cosine * cosine)
        rows["i(vcn)"] += list(collector - forward * tail_cosine * cosine)
        rows["i(vmsa)"] += [truth.i0 + tail] * points
        rows["i(vmsb)"] += [truth.i0 - tail] * points
        rows["i(vmca)"] += [truth.i0 + tail_cosine] * points
        rows["i(vmcb)"] += [truth.i0 - tail_cosine] * points
    shapes = {key: np.array(value) for key, value in rows.items()}

    delta = np.linspace(-10e-6, 10e-6, 9)
    iv = {}
    for state, sign in (("low", 1), ("high", -1)):
        iv[state] = {"v(delta)": delta, "v(outip,outin)": sign * truth.rt * delta + truth.offset_i,
                     "v(outqp,outqn)": sign * amplifier_ratio * truth.rt * delta + truth.offset_q}
    frequency = np.logspace(3, 6, 31)
    response = truth.rt / (1 + 2j * np.pi * frequency * truth.tau)
    ac = {"frequency": frequency, "gain_i_real": response.real, "gain_i_imag": response.imag}
    return vi, shapes, iv["low"], iv["high"], ac


TRUTH = model.Parameters(gm=24.9e-6, g3=1.5e-7, i0=19.7e-6, alpha=2.9, beta=900.0, itap=19.2e-6, span=1.31,
                         span_error=0.0015, shaper_gain=-1.002, sine_phase=0.3, skew=-0.25, ratio=0.996,
                         rt=-215.8e3, tau=2.13e-6, offset_i=1.5e-3, offset_q=-0.7e-3)


def test_block_parameters_round_trip():
    parameters, figures = model.block_parameters(*_records(TRUTH), CODES)
    print(parameters.card())
    for name in ("gm", "g3", "i0", "alpha", "beta", "itap", "span", "span_error", "shaper_gain", "sine_phase",
                 "skew", "ratio", "rt", "tau", "offset_i", "offset_q"):
        assert getattr(parameters, name) == pytest.approx(getattr(TRUTH, name), rel=1e-4, abs=1e-7), name
    assert abs(parameters.imbalance_i) < 1e-9
    assert (parameters.index_trim, parameters.phase_trim, parameters.quad_trim, parameters.qgain_trim) == (17, 30, 15, 18)
    assert figures["beta"] == pytest.approx(900.0, rel=1e-9)


def test_block_parameters_refuse_a_chop_that_does_not_swap():
    vi, shapes, low, high, ac = _records(TRUTH)
    with pytest.raises(MeasureError, match="chop"):
        model.block_parameters(vi, shapes, low, low, ac, CODES)


def test_block_parameters_refuse_a_missing_column_or_point():
    vi, shapes, low, high, ac = _records(TRUTH)
    del vi["i(vmsb)"]
    with pytest.raises(MeasureError, match="i\\(vmsb\\)"):
        model.block_parameters(vi, shapes, low, high, ac, CODES)
    vi, shapes, low, high, ac = _records(TRUTH)
    shapes = {key: value[1:] for key, value in shapes.items()}
    with pytest.raises(MeasureError, match="grid"):
        model.block_parameters(vi, shapes, low, high, ac, CODES)


def test_block_parameters_see_a_doubled_amplifier():
    vi, shapes, low, high, ac = _records(TRUTH)
    low = dict(low, **{"v(outip,outin)": 2 * low["v(outip,outin)"]})
    high = dict(high, **{"v(outip,outin)": 2 * high["v(outip,outin)"]})
    parameters, _ = model.block_parameters(vi, shapes, low, high, ac, CODES)
    assert parameters.rt == pytest.approx(2 * TRUTH.rt, rel=1e-6)
    assert parameters.ratio == pytest.approx(TRUTH.ratio / 2, rel=1e-4)


def test_magnitude_error_known_answer_in_both_orders():
    readings = [(0.5, 0.0, 1.0, 0.0), (0.25, 90.0, 0.0, 0.506), (0.05, 30.0, 0.1 * math.cos(0.5), 0.1 * math.sin(0.5)),
                (0.5, 180.0, -0.997, 0.0)]
    error, gain = model.magnitude_error(readings)
    assert gain == 1.0
    assert error == pytest.approx(0.6, rel=1e-9)
    assert model.magnitude_error(readings[::-1])[0] == pytest.approx(0.6, rel=1e-9)


@pytest.mark.parametrize("readings", [
    [(0.25, 0.0, 0.5, 0.0), (0.5, 90.0, 0.0, 1.0)],
    [(0.5, 0.0, -1.0, 0.0), (0.5, 90.0, 0.0, 1.0)],
    [(0.5, 0.0, 1.0, 0.0)],
])
def test_magnitude_error_refuses_runs_without_a_positive_reference(readings):
    with pytest.raises(MeasureError):
        model.magnitude_error(readings)


def test_card_names_every_parameter():
    card = TRUTH.card()
    assert card.startswith(".model luzquad_fit luzquad_model")
    words = dict(word.split("=") for line in card.splitlines()[1:] for word in line[2:].split())
    assert float(words["rt"]) == TRUTH.rt
    assert float(words["skew"]) == TRUTH.skew
    assert len(words) == 23
