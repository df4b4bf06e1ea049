# Noise estimate of the I and Q means

import bisect
import math
import os
import re
import sys

import numpy as np

from .measure import MeasureError

FULL_SCALE = 0.5
REFERENCE_FREQUENCIES = (1e3, 10e3)
CYCLES = (2, 8, 32)

# The kit's rppd is the OSDI resistor nr1 inside each rppd instance; its noise comes as the body's
# thermal and 1/f parts and the two ends' contact parts.
RPPD = re.compile(r"\.nr1_(body|end)\b")
VARIABLE = re.compile(r"^\t(\d+)\t([^\t]+)\t([^\t]+)$")


def read_ascii_raw(path):
    """Vectors of a real ASCII rawfile, as {name: array}; names may hold spaces."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    header = {}
    number = 0
    while number < len(lines) and not lines[number].startswith("Variables:"):
        key, _, value = lines[number].partition(":")
        header[key.strip()] = value.strip()
        number += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count in the header") from None
    if header.get("Flags", "").lower() != "real":
        raise MeasureError(f"{path}: only real rawfiles are read, not '{header.get('Flags')}'")
    names = []
    for line in lines[number + 1:number + 1 + count]:
        match = VARIABLE.match(line)
        if not match or int(match.group(1)) != len(names):
            raise MeasureError(f"{path}: unexpected variable line {line!r}")
        # a generator can appear twice under one name (the kit's MOS flicker)
        name = match.group(2)
        while name in names:
            name += "#"
        names.append(name)
    body = lines[number + 1 + count:]
    if not body or body[0].strip() != "Values:":
        raise MeasureError(f"{path}: no Values section after {count} variables")
    words = " ".join(body[1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise MeasureError(f"{path}: point indices out of order")
    return {name: table[:, column + 1] for column, name in enumerate(names)}


def _has_parts(names, name):
    """Whether a sorted list holds a part of this generator (its name, then '_' or a space)."""
    for separator in "_ ":
        index = bisect.bisect_left(names, name + separator)
        if index < len(names) and names[index].startswith(name + separator):
            return True
    return False


def contributions(vectors):
    """Noise densities of the leaf generators (no other generator's name extends theirs), summed in
    power into rppd and the rest; the sum must give the total output noise."""
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise MeasureError("the noise record holds no frequency or onoise_spectrum")
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    if not names:
        raise MeasureError("the noise record holds no generator; run noise with a summary interval")
    leaves = [name for name in names if not _has_parts(names, name)]
    rppd = sum((vectors[name] ** 2 for name in leaves if RPPD.search(name)), np.zeros_like(vectors["frequency"]))
    every = sum((vectors[name] ** 2 for name in leaves), np.zeros_like(vectors["frequency"]))
    total = vectors["onoise_spectrum"] ** 2
    if not np.allclose(every, total, rtol=0.02, atol=0):
        worst = float(np.max(np.abs(every / total - 1)))
        raise MeasureError(f"the generators add up to the total output noise within {100 * worst:.1f} % only")
    return vectors["frequency"], rppd, total


def interpolate(frequency, density, at):
    """Density at one frequency, log-log between the record's points."""
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz is outside the record's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def mean_sigma(input_density, frequency, cycles):
    """Standard deviation of the amplitude that a sine-weighted mean over whole cycles reads from
    white input noise of the given one-sided density: y = 2/T integral of n sin(w t) has variance S/T."""
    if cycles <= 0 or frequency <= 0 or input_density < 0:
        raise MeasureError("cycles, frequency and density must be positive")
    return input_density / math.sqrt(cycles / frequency)


def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def report(folder):
    """Figures of the noise bench from the rawfile that its deck writes."""
    vectors = read_ascii_raw(os.path.join(folder, "noise_devices.raw"))
    frequency, rppd, total = contributions(vectors)
    if "inoise_spectrum" not in vectors:
        raise MeasureError("the noise record holds no inoise_spectrum")
    for reference in REFERENCE_FREQUENCIES:
        label = f"{reference / 1e3:g}k"
        input_density = interpolate(frequency, vectors["inoise_spectrum"], reference)
        _print(f"inoise_{label}_nv", 1e9 * input_density)
        _print(f"onoise_{label}_nv", 1e9 * math.sqrt(interpolate(frequency, total, reference)))
        _print(f"rppd_share_{label}_pct", 100 * interpolate(frequency, rppd, reference) / interpolate(frequency, total, reference))
        for cycles in CYCLES:
            _print(f"sigma_{label}_{cycles}_uv", 1e6 * mean_sigma(input_density, reference, cycles))
    if not np.all(rppd > 0):
        raise MeasureError("the rppd resistors show no noise")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set: run this after the noise deck", file=sys.stderr)
        return 2
    try:
        report(folder)
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
