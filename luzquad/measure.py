# Bench measurements

import math

import numpy as np


class MeasureError(ValueError):
    """A record that can't give the figure asked of it."""


def read_wrdata(path, names=None):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = open(path, encoding="ascii", errors="strict").read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text record") from None
    if not lines:
        raise MeasureError(f"{path}: empty record")
    header = lines[0].split()
    if not header or _is_number(header[0]):
        raise MeasureError(f"{path}: no vector names on the first line (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    for name in names or []:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name} (has {', '.join(header)})")
    return columns


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _window(t, v, start, stop):
    """Samples of v from start to stop, with both ends interpolated in."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value records differ in length")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time does not increase")
    if stop <= start:
        raise MeasureError("empty window")
    if start < t[0] - 1e-15 or stop > t[-1] * (1 + 1e-9) + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return times, values


def stair_values(t, v, hold, count, start=0.0):
    """Value of a stepped record at the end of each of count stairs of length hold, where stair n
    ends at start + (n + 1) hold; the record must hold a time point within a thousandth of a stair
    of each."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value records differ in length")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase")
    if hold <= 0 or count < 1 or int(count) != count:
        raise MeasureError("need a positive stair length and a whole number of stairs")
    ends = start + hold * np.arange(1, int(count) + 1)
    if ends[-1] > t[-1] + 1e-3 * hold:
        raise MeasureError(f"the record stops at {t[-1]:g} s, before the last stair ends at {ends[-1]:g} s")
    after = np.clip(np.searchsorted(t, ends), 0, len(t) - 1)
    nearest = np.minimum(np.abs(t[after] - ends), np.abs(t[np.maximum(after - 1, 0)] - ends))
    if np.any(nearest > 1e-3 * hold):
        raise MeasureError("a stair end has no time point of its own in the record")
    return np.interp(ends, t, v)


def range_since(t, records, since):
    """Least and greatest value of several records over the samples at or after since."""
    t = np.asarray(t, float)
    if not records:
        raise MeasureError("no record to take a range of")
    after = t >= since
    if not np.any(after):
        raise MeasureError(f"the record ends at {t[-1]:g} s, before {since:g} s")
    values = [np.asarray(record, float)[after] for record in records]
    return float(min(value.min() for value in values)), float(max(value.max() for value in values))


def window_mean(t, v, start, stop):
    """Time average of a piecewise-linear record over a window."""
    times, values = _window(t, v, start, stop)
    return float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2) / (stop - start))


def cycle_mean(t, v, start, period, cycles, even=True):
    """Mean over whole reference cycles from an edge at start."""
    if cycles < 1 or int(cycles) != cycles:
        raise MeasureError("the number of cycles must be a whole number of one or more")
    if even and cycles % 2:
        raise MeasureError("a chopped output is averaged over an even number of cycles")
    return window_mean(t, v, start, start + cycles * period)


def fit_tone(t, v, frequency, start, stop, reference=0.0):
    """Least-squares A sin(w (t - reference) + phase) + offset; phase in degrees."""
    times, values = _window(t, v, start, stop)
    if len(times) < 8:
        raise MeasureError("too few samples to fit a tone")
    weights = np.zeros_like(times)
    steps = np.diff(times)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    omega = 2 * math.pi * frequency
    phase = omega * (times - reference)
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones_like(phase)], axis=1)
    root = np.sqrt(weights)
    solution, *_ = np.linalg.lstsq(basis * root[:, None], values * root, rcond=None)
    sine, cosine, offset = solution
    return float(math.hypot(sine, cosine)), float(math.degrees(math.atan2(cosine, sine))), float(offset)


def harmonics(samples, highest=10):
    """Amplitudes of harmonics 1 to highest of one period of uniform samples."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 2 * highest + 2:
        raise MeasureError(f"need at least {2 * highest + 2} samples over the period")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("a sample is not finite")
    spectrum = np.fft.rfft(samples) * 2 / len(samples)
    return np.abs(spectrum[1:highest + 1])


def thd_percent(samples, highest=10):
    """Harmonics 2 to highest over the fundamental, percent."""
    amplitudes = harmonics(samples, highest)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def record_harmonics(t, v, start, period, highest=10):
    """Amplitudes of harmonics 1 to highest over one period of a transient record.

    The integrals run over the record's own time points, so a short event such as a 10 ns flyback
    counts with its true area, which uniform resampling can miss."""
    times, values = _window(t, v, start, start + period)
    steps = np.diff(times)
    amplitudes = []
    for order in range(1, highest + 1):
        angle = 2 * math.pi * order * (times - start) / period
        sine = np.sum(steps * (values[1:] * np.sin(angle[1:]) + values[:-1] * np.sin(angle[:-1])) / 2)
        cosine = np.sum(steps * (values[1:] * np.cos(angle[1:]) + values[:-1] * np.cos(angle[:-1])) / 2)
        amplitudes.append(2 / period * math.hypot(sine, cosine))
    return np.array(amplitudes)


def record_thd_percent(t, v, start, period, highest=10):
    """Harmonics 2 to highest over the fundamental of one period of a transient record, percent."""
    amplitudes = record_harmonics(t, v, start, period, highest)
    if amplitudes[0] <= 0:
        raise MeasureError("no fundamental")
    return float(100 * math.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def fundamental(samples):
    """Amplitude and phase (degrees) of the first harmonic, as A sin(theta + phase) over one period."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 4:
        raise MeasureError("need at least 4 samples over the period")
    theta = 2 * math.pi * np.arange(len(samples)) / len(samples)
    sine = 2 * np.mean(samples * np.sin(theta))
    cosine = 2 * np.mean(samples * np.cos(theta))
    return float(math.hypot(sine, cosine)), float(math.degrees(math.atan2(cosine, sine)))


def inlf_2d_percent(x, y, z, y_weights=None):
    """Two-dimensional integral non-linearity of a multiplier surface z(x, y), percent, with K fitted.

    x is a uniform axis and z has shape (len(y), len(x)). Without y_weights, y is a monotonic axis and
    the integrals use the trapezoidal rule; with them, row j stands for y_weights[j] of the y integral
    (y sampled through a phase, each row weighted by |dy/dphase| times the phase step). K is the
    least-squares gain of z against x y under the same weights."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    z = np.asarray(z, float)
    if z.shape != (len(y), len(x)):
        raise MeasureError(f"surface has shape {z.shape}, axes give {(len(y), len(x))}")
    if len(x) < 3 or len(y) < 3:
        raise MeasureError("a surface needs at least 3 points on each axis")
    if not np.all(np.isfinite(z)):
        raise MeasureError("a surface point is not finite")
    row_weights = _trapezoid_weights(y) if y_weights is None else np.asarray(y_weights, float)
    if row_weights.shape != y.shape or np.any(row_weights < 0):
        raise MeasureError("the y weights must be one non-negative number a row")
    weights = np.outer(row_weights, _trapezoid_weights(x))
    product = np.outer(y, x)
    norm = np.sum(weights * product * product)
    if norm == 0:
        raise MeasureError("the axes give no product")
    gain = float(np.sum(weights * z * product) / norm)
    if gain == 0:
        raise MeasureError("the surface has no gain")
    error = np.sum(weights * np.abs(z - gain * product))
    ideal = np.sum(weights * np.abs(gain * product))
    return float(100 * error / ideal), gain


def _trapezoid_weights(axis):
    steps = np.diff(axis)
    if np.any(steps <= 0):
        raise MeasureError("an axis must increase")
    weights = np.zeros_like(axis)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def double_injection(voltage_return, voltage_forward, current_return, current_forward):
    """Return ratio T at a break from Middlebrook's double injection.

    The voltage run injects a series voltage at the break and gives Tv = -return/forward of the
    voltages on its two sides; the current run injects a shunt current on the forward side and gives
    Ti = -return/forward of the currents that flow towards the load on each side of the injection.
    Both sides stay loaded, and T = (Tv Ti - 1)/(Tv + Ti + 2) whatever their impedances."""
    arrays = [np.asarray(values, complex) for values in
              (voltage_return, voltage_forward, current_return, current_forward)]
    if len({values.shape for values in arrays}) != 1 or arrays[0].ndim != 1 or len(arrays[0]) < 3:
        raise MeasureError("injection records too short or of unequal length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise MeasureError("an injection record holds a value that is not finite")
    if np.any(arrays[1] == 0) or np.any(arrays[3] == 0):
        raise MeasureError("an injection reads zero on its forward side")
    voltage_ratio = -arrays[0] / arrays[1]
    current_ratio = -arrays[2] / arrays[3]
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise MeasureError("the injections give no return ratio (Tv + Ti + 2 is zero)")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequency, loop_gain):
    """Phase margin in degrees of a return ratio T, and the unity-gain frequency.

    T of an ordinary negative-feedback loop starts near 0 degrees. A loop whose broken side holds a
    local positive loop (an open-loop right-half-plane pole) starts near -180 degrees and must rise
    towards -90 to be stable (Nyquist with one open-loop unstable pole). In both cases the phase is
    unwrapped from that start, and the margin is 180 degrees plus the phase at the first crossing of
    |T| = 1, so a loop that lags past -180 there reads negative."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    if frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise MeasureError("loop gain record too short or misshapen")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("loop gain never falls below one")
    index = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    start = phase[0] - 360 * round(phase[0] / 360)
    if abs(start) <= 45:
        phase -= phase[0] - start
    elif abs(abs(start) - 180) <= 45:
        phase -= phase[0] - (start - 360 if start > 0 else start)
    else:
        raise MeasureError(f"loop gain starts at {start:.0f} degrees, neither near 0 nor near -180")
    logs = np.log10(magnitude[index - 1:index + 1])
    share = logs[0] / (logs[0] - logs[1])
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    unity = 10 ** (np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1])))
    return float(180 + crossing), float(unity)


def settle_time(t, v, start, tolerance=0.01, final=None):
    """Time after start at which v enters and stays within tolerance of its final value."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.shape != v.shape or len(t) < 2:
        raise MeasureError("settling record too short or misshapen")
    if final is None:
        final = float(v[-1])
    band = abs(final) * tolerance
    if band == 0:
        raise MeasureError("final value is zero, so a relative band is empty")
    outside = np.nonzero((np.abs(v - final) > band) & (t >= start))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError("still outside the band at the end of the record")
    return float(t[last + 1] - start)
