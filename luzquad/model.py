# Signal path model: its equations and the fit of its parameters to block runs

import math
from dataclasses import dataclass, fields

import numpy as np

from .measure import MeasureError

# end strings of a ladder against one ladder segment: one 2 kohm unit, 63 segments of 16.6 ohm and
# two units, against two units
STRING = 7.046 / 4.0
POSITIONS = np.arange(6)
PASSES = 3
FULL_SCALE = 0.5
OUTPUT_FULL_SCALE = 2.0
SHAPE_POINTS = 64

# code steps, as the model's defaults and the trim procedure's table give them
INDEX_STEP = 0.296
PHASE_STEP = 0.096
QUAD_STEP = 0.258
QGAIN_STEP = 100 / 256


def _green(rstring):
    """Drop at position j per unit current drawn at position k, in units of R, with both ladder ends
    returned to the ramp pins through strings of rstring R."""
    near = np.minimum.outer(POSITIONS, POSITIONS) + rstring
    far = np.maximum.outer(POSITIONS, POSITIONS) + rstring
    length = 5.0 + 2.0 * rstring
    return near * (length - far) / length


def gilbert(x, alpha, load, rstring=STRING):
    """Alternating sum of the collector shares of six positions on one ladder, as in the model.
    x: ladder angle in radians (the vertex of the base voltages sits at position 2.5 + x/pi),
    alpha: I R/VT, load: base current of both cores over one tap current."""
    x = np.atleast_1d(np.asarray(x, float))
    roof = POSITIONS * (5 - POSITIONS) / 2.0
    slope = (POSITIONS - 2.5) / math.pi
    green = _green(rstring)
    shares = np.zeros((len(x), 6))
    for _ in range(PASSES):
        # base voltages over VT: tap-current roof, ramp slope, base-current drop
        u = alpha * (roof[None, :] + np.outer(x, slope)) - alpha * load * shares @ green.T
        u -= u.max(axis=1, keepdims=True)
        shares = np.exp(u)
        shares /= shares.sum(axis=1, keepdims=True)
    return shares @ np.array([1.0, -1.0, 1.0, -1.0, 1.0, -1.0])


def ladder_angle(fraction, span_error, phase_deg, cosine=False):
    """Ladder angle at a ramp point given as a fraction of the span at the pins."""
    quarter = math.pi / 2 if cosine else 0.0
    return 2 * math.pi * np.asarray(fraction, float) * (1 + span_error) + quarter + math.radians(phase_deg)


def half_step_fractions(points):
    return (np.arange(points) + 0.5) / points - 0.5


# Parameters of the Verilog-A model, with the names of its parameters
@dataclass
class Parameters:
    gm: float = 24.87e-6
    g3: float = 0.154e-6
    i0: float = 19.75e-6
    alpha: float = 2.9
    beta: float = 930.0
    itap: float = 19.23e-6
    rstring: float = STRING
    span: float = 1.312
    span_error: float = 0.0
    shaper_gain: float = 1.0
    sine_phase: float = 0.0
    skew: float = 0.0
    ratio: float = 1.0
    imbalance_i: float = 0.0
    imbalance_q: float = 0.0
    index_trim: int = 16
    phase_trim: int = 32
    quad_trim: int = 16
    qgain_trim: int = 16
    rt: float = 215.8e3
    tau: float = 2.13e-6
    offset_i: float = 0.0
    offset_q: float = 0.0

    def card(self, name="luzquad_fit"):
        """The .model card of these parameters."""
        words = [f"{field.name}={getattr(self, field.name):.9g}" for field in fields(self)]
        lines = [f".model {name} luzquad_model"]
        for start in range(0, len(words), 6):
            lines.append("+ " + " ".join(words[start:start + 6]))
        return "\n".join(lines)

    @property
    def forward(self):
        return self.beta / (self.beta + 1)

    @property
    def load(self):
        return 2 * self.i0 / (self.beta * self.itap)


def _finite(name, values):
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds no values or a value that is not finite")
    return values


@dataclass(frozen=True)
class Transfer:
    gm: float
    g3: float
    offset: float
    residual: float


def fit_transfer(volts, current, span=FULL_SCALE):
    """Is = offset + gm v + c2 v^2 + g3 v^3 over |v| <= span, least squares; the even term is fitted
    and left out of the model, because it does not reach the output."""
    volts, current = _finite("the V/I sweep", volts), _finite("the V/I sweep", current)
    if volts.shape != current.shape:
        raise MeasureError("the V/I sweep's input and output differ in length")
    inside = np.abs(volts) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 6 or np.min(volts[inside]) > -0.9 * span or np.max(volts[inside]) < 0.9 * span:
        raise MeasureError(f"the V/I sweep does not cover plus and minus {span:g} V in 6 points or more")
    v = volts[inside]
    basis = np.column_stack([np.ones_like(v), v, v ** 2, v ** 3])
    solution, *_ = np.linalg.lstsq(basis, current[inside], rcond=None)
    residual = float(np.max(np.abs(basis @ solution - current[inside])))
    if solution[1] == 0:
        raise MeasureError("the V/I sweep has no gain")
    return Transfer(gm=float(solution[1]), g3=float(solution[3]), offset=float(solution[0]), residual=residual)


@dataclass(frozen=True)
class ShaperFit:
    alpha: float
    span_error: float
    sine_phase: float
    cosine_phase: float
    sine_gain: float
    cosine_gain: float
    residual: float


def _first_bin(shape):
    angles = 2 * np.pi * np.arange(len(shape)) / len(shape) + np.pi / len(shape)
    return 2 * np.mean(shape * np.sin(angles)), 2 * np.mean(shape * np.cos(angles))


def _shaper_model(vector, fraction, load, rstring, forward):
    alpha, error, sine_phase, cosine_phase, sine_gain, cosine_gain = vector
    sine = forward * sine_gain * gilbert(ladder_angle(fraction, error, sine_phase), alpha, load, rstring)
    cosine = forward * cosine_gain * gilbert(ladder_angle(fraction, error, cosine_phase, cosine=True), alpha, load, rstring)
    return np.concatenate([sine, cosine])


def fit_shapers(sine, cosine, load, rstring=STRING, forward=1.0):
    """Index, span error, phases (degrees) and gains of both shapers from their DC shapes on the
    half-step grid, normalised to the differential tail current 2 Is. Both ladders share alpha and
    the span error, since one DAC feeds both and both are read against one span."""
    sine, cosine = _finite("the sine shape", sine), _finite("the cosine shape", cosine)
    if len(sine) != len(cosine) or len(sine) < 16:
        raise MeasureError("the shapes need 16 points or more each, equal in number")
    fraction = half_step_fractions(len(sine))
    data = np.concatenate([sine, cosine])

    # start from the first bins, at the design's index
    bins = [_first_bin(shape) for shape in (sine, cosine)]
    amplitudes = [math.hypot(*pair) for pair in bins]
    if min(amplitudes) <= 1e-3 * max(np.max(np.abs(sine)), np.max(np.abs(cosine)), 1e-30):
        raise MeasureError("a shape has no fundamental")
    # A shape of the other sign is taken as a negative gain, never as a half turn of its ladder.
    reference = np.max(np.abs(gilbert(np.linspace(-math.pi, math.pi, 65), 3.0, load, rstring)))
    phases = [math.degrees(math.atan2(bins[0][1], bins[0][0])), math.degrees(math.atan2(-bins[1][0], bins[1][1]))]
    signs = [1.0 if abs(phase) <= 90 else -1.0 for phase in phases]
    phases = [(phase + 90) % 180 - 90 for phase in phases]
    vector = np.array([3.0, 0.0, phases[0], phases[1],
                       signs[0] * np.max(np.abs(sine)) / (forward * reference),
                       signs[1] * np.max(np.abs(cosine)) / (forward * reference)])

    # Levenberg-Marquardt with a numerical Jacobian
    steps = np.array([1e-4, 1e-6, 1e-4, 1e-4, 1e-6, 1e-6])
    damping = 1e-3
    residual = _shaper_model(vector, fraction, load, rstring, forward) - data
    cost = float(residual @ residual)
    for _ in range(200):
        jacobian = np.empty((len(data), len(vector)))
        for column, step in enumerate(steps):
            moved = vector.copy()
            moved[column] += step
            jacobian[:, column] = (_shaper_model(moved, fraction, load, rstring, forward) - data - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            change = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = vector + change
            trial_residual = _shaper_model(trial, fraction, load, rstring, forward) - data
            trial_cost = float(trial_residual @ trial_residual)
            if trial_cost < cost:
                break
            damping *= 10
            if damping > 1e12:
                break
        if trial_cost >= cost:
            break
        done = cost - trial_cost < 1e-14 * cost
        vector, residual, cost = trial, trial_residual, trial_cost
        damping = max(damping / 10, 1e-12)
        if done:
            break
    alpha, error, sine_phase, cosine_phase, sine_gain, cosine_gain = vector
    if not 0.5 < alpha < 20 or abs(error) > 0.2:
        raise MeasureError(f"the shapes fit no ladder (alpha {alpha:.3g}, span error {100 * error:.3g} percent)")
    rms = math.sqrt(cost / len(data)) / max(amplitudes)
    return ShaperFit(alpha=float(alpha), span_error=float(error), sine_phase=float(sine_phase),
                     cosine_phase=float(cosine_phase), sine_gain=float(sine_gain), cosine_gain=float(cosine_gain),
                     residual=float(rms))


def _column(record, name):
    if name.lower() not in record:
        raise MeasureError(f"no column {name} in the record")
    return np.asarray(record[name.lower()], float)


def value_at(record, column, sweep, value):
    """The value of a column at the sweep point nearest value, which must be on the sweep."""
    points = _column(record, sweep)
    index = int(np.argmin(np.abs(points - value)))
    if abs(points[index] - value) > 1e-9:
        raise MeasureError(f"the record has no point at {sweep} = {value:g}")
    return float(_column(record, column)[index])


def shaper_records(shapes, points):
    """Differential collector currents and tail currents of both shapers, each as (minus, plus)
    full scale on the half-step grid of points."""
    fraction, level = _column(shapes, "v(fraction)"), _column(shapes, "v(vd)")
    grid = half_step_fractions(points)
    out = {}
    for sign, value in (("minus", -FULL_SCALE), ("plus", FULL_SCALE)):
        rows = np.abs(level - value) < 1e-9
        if np.count_nonzero(rows) != points or np.max(np.abs(fraction[rows] - grid)) > 1e-6:
            raise MeasureError(f"the shape record does not hold the {points}-point grid at {value:+g} V")
        pick = lambda name: _column(shapes, name)[rows]
        out[sign] = {"sine": pick("i(vsp)") - pick("i(vsn)"), "cosine": pick("i(vcp)") - pick("i(vcn)"),
                     "sine_tail": (pick("i(vmsa)") - pick("i(vmsb)")) / 2,
                     "cosine_tail": (pick("i(vmca)") - pick("i(vmcb)")) / 2,
                     "sine_common": (pick("i(vmsa)") + pick("i(vmsb)")) / 2}
    return out


def pole(frequency, real, imag, highest=20e3):
    """Transimpedance and time constant of a single pole, H = rt / (1 + j w tau), fitted to the
    points at or below highest."""
    frequency, response = _finite("the AC record", frequency), _finite("the AC record", real) + 1j * _finite("the AC record", imag)
    low = frequency <= highest
    if np.count_nonzero(low) < 2:
        raise MeasureError(f"the AC record holds fewer than two points at or below {highest:g} Hz")
    # 1/H = 1/rt + j w tau/rt is linear in (1/rt, tau/rt)
    inverse = 1 / response[low]
    omega = 2 * np.pi * frequency[low]
    basis = np.concatenate([np.column_stack([np.ones_like(omega), np.zeros_like(omega)]),
                            np.column_stack([np.zeros_like(omega), omega])])
    target = np.concatenate([inverse.real, inverse.imag])
    (conductance, slope), *_ = np.linalg.lstsq(basis, target, rcond=None)
    if conductance == 0:
        raise MeasureError("the AC record has no DC gain")
    return float(1 / conductance), float(slope / conductance)


def block_parameters(vi, shapes, iv_low, iv_high, iv_ac, codes, points=32):
    """Model parameters from the block runs at one corner, and the block figures they come from.

    vi: V/I sweep at mid-ramp with the operating figures of each point; shapes: both shapers'
    DC shapes at plus and minus full scale; iv_low, iv_high: the I/V transfer against the
    differential collector current in both chop states; iv_ac: its AC response, chop low."""
    figures = {}
    volts = _column(vi, "v(vd)")
    if not np.any(np.abs(volts) < 1e-9):
        raise MeasureError("the V/I sweep has no point at zero input")

    # V/I converter, sine and cosine tails
    sine_transfer = fit_transfer(volts, (_column(vi, "i(vmsa)") - _column(vi, "i(vmsb)")) / 2)
    cosine_transfer = fit_transfer(volts, (_column(vi, "i(vmca)") - _column(vi, "i(vmcb)")) / 2)
    i0 = (value_at(vi, "i(vmsa)", "v(vd)", 0) + value_at(vi, "i(vmsb)", "v(vd)", 0)) / 2
    span = value_at(vi, "v(rspanp,rspann)", "v(vd)", 0)
    taps = [value_at(vi, f"i(vm{side}t{tap})", "v(vd)", 0) for side in "sc" for tap in range(1, 5)]
    itap = float(np.mean(taps))
    tails = sum(value_at(vi, f"i(vm{name})", "v(vd)", 0) for name in ("sa", "sb", "ca", "cb"))
    collected = sum(value_at(vi, f"i(v{name})", "v(vd)", 0) for name in ("sp", "sn", "cp", "cn"))
    if not 0 < collected < tails:
        raise MeasureError(f"the collectors carry {collected:.4g} A of {tails:.4g} A in the tails")
    if i0 <= 0 or itap <= 0 or span <= 0:
        raise MeasureError(f"I0 {i0:.4g} A, tap current {itap:.4g} A and span {span:.4g} V must be positive")
    beta = collected / (tails - collected)
    figures.update(gm_ua_per_v=1e6 * sine_transfer.gm, g3_ua_per_v3=1e6 * sine_transfer.g3,
                   cosine_tail_ratio=cosine_transfer.gm / sine_transfer.gm, i0_ua=1e6 * i0, tap_ua=1e6 * itap,
                   span_v=span, beta=beta, emitter_v=value_at(vi, "v(esa)", "v(vd)", 0))

    # shapers, normalised to the differential tail current at full scale
    records = shaper_records(shapes, points)
    forward = beta / (beta + 1)
    load = 2 * i0 / (beta * itap)
    normalised = {}
    for name in ("sine", "cosine"):
        tail = np.mean(records["plus"][f"{name}_tail"] - records["minus"][f"{name}_tail"])
        if tail <= 0:
            raise MeasureError(f"the {name} tails do not follow the input")
        normalised[name] = (records["plus"][name] - records["minus"][name]) / (2 * tail)
    fit = fit_shapers(normalised["sine"], normalised["cosine"], load, STRING, forward)
    even = (records["plus"]["sine"] + records["minus"]["sine"]) / 2
    even_cosine = (records["plus"]["cosine"] + records["minus"]["cosine"]) / 2
    figures.update(alpha=fit.alpha, span_error_pct=100 * fit.span_error, sine_phase_deg=fit.sine_phase,
                   skew_deg=fit.cosine_phase - fit.sine_phase, shape_residual=fit.residual,
                   eta_sin=abs(math.hypot(*_first_bin(normalised["sine"]))),
                   eta_cos=abs(math.hypot(*_first_bin(normalised["cosine"]))))

    # I/V amplifiers: transimpedance in both chop states, offsets and pole
    transfers = {}
    for state, record in (("low", iv_low), ("high", iv_high)):
        delta = _column(record, "v(delta)")
        for channel, column in (("i", "v(outip,outin)"), ("q", "v(outqp,outqn)")):
            slope, intercept = np.polyfit(delta, _column(record, column), 1)
            transfers[state, channel] = (float(slope), float(intercept))
    for channel in "iq":
        if transfers["low", channel][0] * transfers["high", channel][0] >= 0:
            raise MeasureError(f"the {channel.upper()} output does not change sign with the chop state")
    rt_i = (transfers["low", "i"][0] - transfers["high", "i"][0]) / 2
    rt_q = (transfers["low", "q"][0] - transfers["high", "q"][0]) / 2
    rt_ac, tau = pole(_column(iv_ac, "frequency"), _column(iv_ac, "gain_i_real"), _column(iv_ac, "gain_i_imag"))
    static = {channel: (transfers["low", channel][1] + transfers["high", channel][1]) / 2 for channel in "iq"}
    chopped = {channel: (transfers["low", channel][1] - transfers["high", channel][1]) / 2 for channel in "iq"}
    figures.update(rt_kohm=1e-3 * rt_i, rt_q_kohm=1e-3 * rt_q, rt_ac_kohm=1e-3 * rt_ac, tau_us=1e6 * tau,
                   offset_i_mv=1e3 * static["i"], offset_q_mv=1e3 * static["q"])

    # The chopped offsets of the cores and of the I/V inputs are one term of the model, c I0 times
    # an imbalance of the cores' shares.
    gain = fit.sine_gain
    ratio = (fit.cosine_gain / gain) * (cosine_transfer.gm / sine_transfer.gm) * (rt_q / rt_i)
    imbalance_i = np.mean(even) / (forward * i0) + chopped["i"] / (rt_i * forward * i0)
    imbalance_q = (np.mean(even_cosine) * rt_q + chopped["q"]) / (rt_i * forward * ratio * i0)
    parameters = Parameters(
        gm=sine_transfer.gm, g3=sine_transfer.g3, i0=i0, alpha=fit.alpha, beta=beta, itap=itap, rstring=STRING,
        span=span, span_error=fit.span_error, shaper_gain=gain, sine_phase=fit.sine_phase,
        skew=fit.cosine_phase - fit.sine_phase, ratio=ratio, imbalance_i=float(imbalance_i),
        imbalance_q=float(imbalance_q), index_trim=codes["INDEX"], phase_trim=codes["PHASE"],
        quad_trim=codes["QUAD"], qgain_trim=codes["QGAIN"], rt=rt_i, tau=tau,
        offset_i=static["i"], offset_q=static["q"])
    figures["ratio_qi"] = ratio
    return parameters, figures


def magnitude_errors(readings):
    """Vector magnitude error of each run, signed, percent of the in-phase reading at full scale and
    0 degrees, and that reading. readings: (amplitude, phase in degrees, I, Q) of each run."""
    if len(readings) < 2:
        raise MeasureError("the magnitude figure needs the full-scale 0 degree run and at least one more")
    reference = [reading for reading in readings
                 if abs(reading[0] - FULL_SCALE) < 1e-9 and abs(reading[1]) < 1e-9]
    if len(reference) != 1:
        raise MeasureError("the runs hold no single one at full scale and 0 degrees")
    gain = reference[0][2]
    if gain <= 0:
        raise MeasureError(f"the in-phase reading at full scale and 0 degrees is {gain:.4g} V, not positive")
    errors = [100 * (math.hypot(out_i, out_q) - gain * amplitude / FULL_SCALE) / gain
              for amplitude, _, out_i, out_q in readings]
    return errors, gain


def magnitude_error(readings):
    """Largest vector magnitude error, percent of the in-phase reading at full scale and 0 degrees,
    and that reading."""
    errors, gain = magnitude_errors(readings)
    return max(abs(error) for error in errors), gain
