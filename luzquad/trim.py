# Production trim

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from .post import plus_shapes, shapes


@dataclass(frozen=True)
class Code:
    bits: int
    mid: int
    step: float
    sign: int

    @property
    def top(self):
        return 2 ** self.bits - 1


# Steps are per code: INDEX in percent of span, PHASE and QUAD in degrees, QGAIN in percent of the
# Q/I ratio. A sign of +1 means that a higher code raises the figure. The steps are the circuit's,
# read at tt without mismatch: more tap current lengthens the ladder's period, PHASE turns the sine
# back, QUAD turns the cosine ahead, and QGAIN sets the cosine tails to (240 + code)/256.
CODES = {
    "INDEX": Code(bits=5, mid=16, step=0.296, sign=-1),
    "PHASE": Code(bits=6, mid=32, step=0.096, sign=-1),
    "QUAD": Code(bits=5, mid=16, step=0.258, sign=1),
    "QGAIN": Code(bits=5, mid=16, step=100 / 256, sign=1),
}

FULL_SCALE = 0.5
SUPPLY = 4.0
POINTS = 16
GRID_TOLERANCE = 1e-6
FLOOR = 1e-6
SPAN_SEARCH = 0.15
HEADER = ("fraction", "signal", "chop", "out_i", "out_q")

FRACTIONS = (np.arange(POINTS) + 0.5) / POINTS - 0.5
ANGLES = 2 * np.pi * (FRACTIONS + 0.5)


class TrimError(ValueError):
    """Points that can't be trimmed from."""


@dataclass(frozen=True)
class Trim:
    codes: dict
    used: dict
    sine_amplitude: float
    cosine_amplitude: float
    sine_phase_deg: float
    cosine_phase_deg: float
    skew_deg: float
    ratio: float
    span_error_pct: float
    residual_span_error_pct: float
    residual_sine_phase_deg: float
    residual_skew_deg: float
    residual_ratio: float
    clamped: tuple = ()

    def figures(self):
        return [("sine_amplitude_v", self.sine_amplitude), ("cosine_amplitude_v", self.cosine_amplitude),
                ("sine_phase_deg", self.sine_phase_deg), ("cosine_phase_deg", self.cosine_phase_deg),
                ("skew_deg", self.skew_deg), ("ratio_qi", self.ratio), ("span_error_pct", self.span_error_pct),
                ("residual_span_error_pct", self.residual_span_error_pct),
                ("residual_sine_phase_deg", self.residual_sine_phase_deg),
                ("residual_skew_deg", self.residual_skew_deg), ("residual_ratio_qi", self.residual_ratio)]


def _wrap(angle):
    return (angle + 180) % 360 - 180


def read_points(path):
    """Rows (fraction, signal, chop, out_i, out_q) of a points file."""
    try:
        text = open(path, encoding="ascii").read()
    except OSError as error:
        raise TrimError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise TrimError(f"{path}: not a text file") from None
    rows = []
    header_allowed = True
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if header_allowed and tuple(word.lower() for word in words) == HEADER:
            header_allowed = False
            continue
        header_allowed = False
        if len(words) != len(HEADER):
            raise TrimError(f"{path}:{number}: {len(words)} columns where a point has {len(HEADER)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TrimError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
    if not rows:
        raise TrimError(f"{path}: no points")
    return np.array(rows)


def _describe(row):
    return f"fraction {row[0]:.6g}, signal {row[1]:+.6g} V, chop {row[2]:g}"


PLUS_AND_MINUS = (FULL_SCALE, -FULL_SCALE)
PLUS = (FULL_SCALE,)


def _level_words(levels):
    words = {PLUS_AND_MINUS: "plus or minus full scale", PLUS: "plus full scale"}
    return f"{words[tuple(levels)]} ({FULL_SCALE:g} V)"


def _outputs(points, levels=PLUS_AND_MINUS):
    """Out_i and out_q as arrays of shape (chop, signal, point), the signals in the order of levels."""
    try:
        table = np.array(points, dtype=float)
    except (TypeError, ValueError):
        raise TrimError("points must be rows of five numbers") from None
    if table.ndim != 2 or table.shape[1] != len(HEADER):
        raise TrimError(f"points must be rows of five numbers ({' '.join(HEADER)}), not shape {table.shape}")
    for number, row in enumerate(table, start=1):
        if not np.all(np.isfinite(row)):
            raise TrimError(f"point {number} holds a value that is not finite")

    outputs = np.full((2, 2, len(levels), POINTS), np.nan)
    for number, row in enumerate(table, start=1):
        fraction, signal, chop, out_i, out_q = row
        if chop not in (0.0, 1.0):
            raise TrimError(f"point {number}: chop state {chop:g} is neither 0 nor 1")
        level = [place for place, value in enumerate(levels) if abs(signal - value) <= GRID_TOLERANCE]
        if not level:
            raise TrimError(f"point {number}: signal {signal:g} V is not {_level_words(levels)}")
        index = int(np.argmin(np.abs(FRACTIONS - fraction)))
        if abs(FRACTIONS[index] - fraction) > GRID_TOLERANCE:
            raise TrimError(f"point {number}: fraction {fraction:.9g} is off the {POINTS}-point grid")
        for name, value in (("out_i", out_i), ("out_q", out_q)):
            if abs(value) > SUPPLY:
                raise TrimError(f"point {number}: {name} of {value:g} V is beyond the supply")
        place = (int(chop), level[0], index)
        if not np.isnan(outputs[0][place]):
            raise TrimError(f"point {number} repeats {_describe(row)}")
        outputs[0][place] = out_i
        outputs[1][place] = out_q

    missing = np.argwhere(np.isnan(outputs[0]))
    if len(missing):
        chop, sign, index = missing[0]
        first = (FRACTIONS[index], levels[sign], chop)
        raise TrimError(f"{len(missing)} of {outputs[0].size} points missing, the first at {_describe(first)}")
    return outputs


def _first_bin(shape):
    sine = 2 * np.mean(shape * np.sin(ANGLES))
    cosine = 2 * np.mean(shape * np.cos(ANGLES))
    return sine, cosine


def _fundamental(shape, name):
    sine, cosine = _first_bin(shape)
    amplitude = math.hypot(sine, cosine)
    rms = float(np.sqrt(np.mean(shape ** 2)))
    if amplitude < FLOOR or amplitude < rms / 4:
        raise TrimError(f"the {name} shape has no fundamental (first bin {amplitude:.3g} V, RMS {rms:.3g} V)")
    return amplitude, sine, cosine


def _span_residual(shape, span_error):
    # Fit harmonics 1 and 3 and a constant of the ladder's own angle, so that the ideal shape's
    # third harmonic does not bias the period.
    angle = (ANGLES - np.pi) * (1 + span_error)
    model = np.column_stack((np.sin(angle), np.cos(angle), np.sin(3 * angle), np.cos(3 * angle), np.ones(POINTS)))
    coefficients = np.linalg.lstsq(model, shape, rcond=None)[0]
    return float(np.sum((model @ coefficients - shape) ** 2))


def span_error(sine):
    """Span error of the sine shape (fraction, positive for a ramp longer than one period), from a
    fit with a free period."""
    grid = np.linspace(-SPAN_SEARCH, SPAN_SEARCH, 301)
    residuals = [_span_residual(sine, value) for value in grid]
    best = int(np.argmin(residuals))
    if best in (0, len(grid) - 1):
        raise TrimError(f"the sine shape fits no span within plus or minus {100 * SPAN_SEARCH:g} percent")

    # refine by golden section
    low, high = grid[best - 1], grid[best + 1]
    golden = (math.sqrt(5) - 1) / 2
    while high - low > 1e-9:
        left, right = high - golden * (high - low), low + golden * (high - low)
        if _span_residual(sine, left) < _span_residual(sine, right):
            high = right
        else:
            low = left
    return (low + high) / 2


def _grid_gains(span_error):
    """First bins on the grid of sin and cos of (theta - pi)(1 + e), the odd and even parts of a
    stretched shape."""
    angle = ANGLES - np.pi
    odd = 2 * np.mean(np.sin(angle * (1 + span_error)) * np.sin(angle))
    even = 2 * np.mean(np.cos(angle * (1 + span_error)) * np.cos(angle))
    return odd, even


def _sine_reading(offset, gains):
    """Phase (degrees) and relative amplitude that the grid reads from a sine at a ladder offset (radians)."""
    odd, even = gains
    return math.degrees(math.atan2(even * math.sin(offset), odd * math.cos(offset))), \
        math.hypot(odd * math.cos(offset), even * math.sin(offset))


def _cosine_reading(offset, gains):
    odd, even = gains
    return math.degrees(math.atan2(odd * math.sin(offset), even * math.cos(offset))), \
        math.hypot(even * math.cos(offset), odd * math.sin(offset))


def _sine_offset(phase, gains):
    odd, even = gains
    return math.atan2(odd * math.sin(math.radians(phase)), even * math.cos(math.radians(phase)))


def _cosine_offset(phase, gains):
    odd, even = gains
    return math.atan2(even * math.sin(math.radians(phase)), odd * math.cos(math.radians(phase)))


def _nearest(value):
    return int(math.floor(value + 0.5))


def _check_range(name, code, figure, clamped):
    """The code if it is in range. Otherwise the part can't be trimmed: refused, or with clamped
    given, held at the end of the range and its name noted there."""
    top = CODES[name].top
    if 0 <= code <= top:
        return code
    if clamped is None:
        raise TrimError(f"{name} needs code {code} ({figure}), outside 0 to {top}: the part can't be trimmed")
    clamped.append(f"{name} needs code {code} ({figure}), held at {min(max(code, 0), top)}")
    return min(max(code, 0), top)


def _used_codes(used):
    codes = {name: code.mid for name, code in CODES.items()}
    for name, value in (used or {}).items():
        if name not in CODES:
            raise TrimError(f"no code named {name} (codes are {', '.join(CODES)})")
        whole = isinstance(value, (int, np.integer)) and not isinstance(value, bool)
        if not whole or not 0 <= value <= CODES[name].top:
            raise TrimError(f"used {name} code {value!r} is not a whole number from 0 to {CODES[name].top}")
        codes[name] = int(value)
    return codes


def _at_plus_full_scale_alone(points):
    """Whether a pass holds no point at minus full scale; a table that can't be read is left to
    _outputs, which says what is wrong with it."""
    try:
        signals = np.asarray(points, dtype=float)[:, 1]
    except (TypeError, ValueError, IndexError):
        return False
    return not np.any(np.abs(signals + FULL_SCALE) <= GRID_TOLERANCE)


def _shape_fundamentals(points):
    """The shapes' fundamentals from a pass at plus full scale alone (32 points), or at plus and
    minus full scale (64 points)."""
    if _at_plus_full_scale_alone(points):
        return _fundamentals(*plus_shapes(_outputs(points, PLUS)))
    return _fundamentals(*shapes(_outputs(points)))


def _fundamentals(sine, cosine):
    sine_amplitude, sine_sin, sine_cos = _fundamental(sine, "sine")
    cosine_amplitude, cosine_sin, cosine_cos = _fundamental(cosine, "cosine")
    return (sine, cosine, sine_amplitude, cosine_amplitude,
            math.degrees(math.atan2(sine_cos, sine_sin)), math.degrees(math.atan2(-cosine_sin, cosine_cos)))


def shape_figures(points):
    """Sine and cosine shapes of the DC points of one pass (32 or 64), with the sine phase, the
    cosine phase, the quadrature error (degrees) and the Q/I ratio from their first bins."""
    sine, cosine, sine_amplitude, cosine_amplitude, sine_phase, cosine_phase = _shape_fundamentals(points)
    return sine, cosine, sine_phase, cosine_phase, _wrap(cosine_phase - sine_phase), cosine_amplitude / sine_amplitude


def plus_shape_figures(points):
    """As shape_figures, from the 32 DC points at plus full scale in both chop states."""
    sine, cosine, sine_amplitude, cosine_amplitude, sine_phase, cosine_phase = _fundamentals(*plus_shapes(_outputs(points, PLUS)))
    return sine, cosine, sine_phase, cosine_phase, _wrap(cosine_phase - sine_phase), cosine_amplitude / sine_amplitude


def codes_from_points(points, used=None, clamp=False):
    """Four trim codes from the DC points of one pass (32 at plus full scale, or 64 at plus and
    minus full scale), the figures they come from and the figures predicted at the new codes. A
    code out of its range is refused, or with clamp held at the end of its range and described in
    the result's clamped list."""
    used = _used_codes(used)
    clamped = [] if clamp else None
    sine, cosine, sine_amplitude, cosine_amplitude, sine_phase, cosine_phase = _shape_fundamentals(points)
    ratio = cosine_amplitude / sine_amplitude
    error = span_error(sine)

    # choose INDEX
    index = CODES["INDEX"]
    new = {"INDEX": used["INDEX"] + _nearest(-100 * error / (index.sign * index.step))}
    new["INDEX"] = _check_range("INDEX", new["INDEX"], f"span error {100 * error:+.3f} percent", clamped)
    residual_error = error + index.sign * index.step * (new["INDEX"] - used["INDEX"]) / 100

    # A span error stretches both shapes about mid-ramp, which scales the sine's phase by about
    # 1 + e and the cosine's by its inverse. Both phases are therefore turned back into ladder
    # offsets, which the codes move, and read again at the trimmed span.
    gains, trimmed = _grid_gains(error), _grid_gains(residual_error)
    sine_offset = _sine_offset(sine_phase, gains)
    cosine_offset = _cosine_offset(cosine_phase, gains)
    sine_scale = sine_amplitude / _sine_reading(sine_offset, gains)[1]
    cosine_scale = cosine_amplitude / _cosine_reading(cosine_offset, gains)[1]

    # choose PHASE
    phase = CODES["PHASE"]
    new["PHASE"] = used["PHASE"] + _nearest(-math.degrees(sine_offset) / (phase.sign * phase.step))
    new["PHASE"] = _check_range("PHASE", new["PHASE"], f"sine phase {sine_phase:+.3f} deg", clamped)
    sine_offset += math.radians(phase.sign * phase.step * (new["PHASE"] - used["PHASE"]))
    residual_sine_phase, sine_reading = _sine_reading(sine_offset, trimmed)

    # choose QUAD against the trimmed sine
    quad = CODES["QUAD"]
    target = _cosine_offset(residual_sine_phase, trimmed)
    new["QUAD"] = used["QUAD"] + _nearest(math.degrees(target - cosine_offset) / (quad.sign * quad.step))
    new["QUAD"] = _check_range("QUAD", new["QUAD"], f"cosine phase {cosine_phase:+.3f} deg against a sine trimmed to {residual_sine_phase:+.3f} deg", clamped)
    cosine_offset += math.radians(quad.sign * quad.step * (new["QUAD"] - used["QUAD"]))
    residual_cosine_phase, cosine_reading = _cosine_reading(cosine_offset, trimmed)

    # QGAIN scales the cosine tails linearly in the code, from mid
    qgain = CODES["QGAIN"]
    before = cosine_scale * cosine_reading / (sine_scale * sine_reading)
    tail = 1 + qgain.sign * qgain.step * (used["QGAIN"] - qgain.mid) / 100
    new["QGAIN"] = _nearest(qgain.mid + (tail / before - 1) * 100 / (qgain.sign * qgain.step))
    new["QGAIN"] = _check_range("QGAIN", new["QGAIN"], f"ratio {ratio:.5f}", clamped)
    residual_ratio = before * (1 + qgain.sign * qgain.step * (new["QGAIN"] - qgain.mid) / 100) / tail

    return Trim(codes=new, used=used, sine_amplitude=sine_amplitude, cosine_amplitude=cosine_amplitude,
                sine_phase_deg=sine_phase, cosine_phase_deg=cosine_phase, skew_deg=_wrap(cosine_phase - sine_phase),
                ratio=ratio, span_error_pct=100 * error, residual_span_error_pct=100 * residual_error,
                residual_sine_phase_deg=residual_sine_phase,
                residual_skew_deg=_wrap(residual_cosine_phase - residual_sine_phase), residual_ratio=residual_ratio, clamped=tuple(clamped or ()))


def _used_argument(text):
    used = {}
    for item in text.split(","):
        name, equals, value = item.partition("=")
        name = name.strip().upper()
        if not equals or name not in CODES:
            raise argparse.ArgumentTypeError(f"'{item}' is not CODE=VALUE with CODE one of {', '.join(CODES)}")
        try:
            code = int(value)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{item}' does not give a whole code") from None
        if not 0 <= code <= CODES[name].top:
            raise argparse.ArgumentTypeError(f"{name} code {code} is outside 0 to {CODES[name].top}")
        used[name] = code
    return used


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luzquad.trim", description="Trim codes from one pass of DC points.")
    parser.add_argument("points", metavar="POINTS_FILE")
    parser.add_argument("--used", type=_used_argument, default={}, metavar="INDEX=16,PHASE=32,QUAD=16,QGAIN=16",
                        help="codes the points were taken at (mid codes if not given)")
    try:
        arguments = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except SystemExit as stop:
        return stop.code
    try:
        trim = codes_from_points(read_points(arguments.points), arguments.used)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    lines = [f"{name.lower()}_code = {code}" for name, code in trim.codes.items()]
    for name, value in trim.figures():
        lines.append(f"{name} = {value:.6g}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
