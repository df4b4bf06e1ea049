#!/usr/bin/env python3
"""Shaper DC sweep figures"""

import math
import os
import pathlib
import sys

IS = 12e-6
HARMONICS = range(2, 11)


def read_table(path):
    if not path.is_file():
        sys.exit(f"missing sweep file {path}")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    rows = []
    for line in lines[1:]:
        if not line.strip():
            continue
        values = [float(field) for field in line.split()]
        if len(values) != len(names):
            sys.exit(f"garbled row in {path}: {line!r}")
        rows.append(values)
    if len(rows) < 16:
        sys.exit(f"too few sweep points in {path}: {len(rows)}")
    return {name: [row[k] for row in rows] for k, name in enumerate(names)}


def column(table, name):
    for key, values in table.items():
        if key.lower() == name:
            return values
    sys.exit(f"column {name} not found")


def bins(samples, angles, harmonic):
    count = len(samples)
    cosine = 2 * sum(y * math.cos(harmonic * x) for y, x in zip(samples, angles)) / count
    sine = 2 * sum(y * math.sin(harmonic * x) for y, x in zip(samples, angles)) / count
    return sine, cosine


def analyse(samples, angles):
    sine, cosine = bins(samples, angles, 1)
    amplitude = math.hypot(sine, cosine)
    phase = math.degrees(math.atan2(cosine, sine))
    distortion = sum(math.hypot(*bins(samples, angles, h)) ** 2 for h in HARMONICS)
    return amplitude, phase, 100 * math.sqrt(distortion) / amplitude


def outputs(table):
    sine = [-p + n for p, n in zip(column(table, "i(vsp)"), column(table, "i(vsn)"))]
    cosine = [-p + n for p, n in zip(column(table, "i(vcp)"), column(table, "i(vcn)"))]
    return sine, cosine


def wrap(angle):
    return (angle + 180) % 360 - 180


def signal(folder, name, span):
    positive = read_table(folder / f"sweep_{name}_pos.txt")
    negative = read_table(folder / f"sweep_{name}_neg.txt")
    angles = [2 * math.pi * v / span for v in column(positive, "v(diff)")]
    if len(angles) != len(column(negative, "v(diff)")):
        sys.exit(f"sweeps {name} differ in length")
    sine_pos, cosine_pos = outputs(positive)
    sine_neg, cosine_neg = outputs(negative)
    sine = [(a - b) / 2 for a, b in zip(sine_pos, sine_neg)]
    cosine = [(a - b) / 2 for a, b in zip(cosine_pos, cosine_neg)]
    return analyse(sine, angles), analyse(cosine, angles), (positive, negative), (sine_pos, sine_neg)


def read_figure(folder, name):
    log = folder / "run.log"
    if not log.is_file():
        sys.exit(f"missing {log}")
    for line in log.read_text().splitlines():
        if line.startswith(f"{name} ="):
            return float(line.split("=")[1])
    sys.exit(f"{name} not found in run.log")


def parabola_minimum(codes, values):
    """Vertex of the parabola through three equally spaced points."""
    (c0, c1, c2), (y0, y1, y2) = codes, values
    step = c1 - c0
    curvature = (y0 - 2 * y1 + y2) / step ** 2
    slope = (y2 - y0) / (2 * step)
    if curvature <= 0:
        return None
    vertex = c1 - slope / curvature
    return vertex, curvature, slope


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading sweeps in {folder}")
    span = read_figure(folder, "span_v")
    collector = read_figure(folder, "collector_v")

    # mid codes
    (sine_amplitude, sine_phase, sine_thd), (cosine_amplitude, cosine_phase, cosine_thd), tables, sines = \
        signal(folder, "mid", span)
    print(f"eta_sin = {sine_amplitude / (2 * IS):.5f}")
    print(f"eta_cos = {cosine_amplitude / (2 * IS):.5f}")
    print(f"thd_sin_pct = {sine_thd:.4f}")
    print(f"thd_cos_pct = {cosine_thd:.4f}")
    print(f"quad_deg = {wrap(cosine_phase - sine_phase - 90):.4f}")
    print(f"sin_phase_deg = {wrap(sine_phase):.4f}")

    # offsets left by the cores at zero signal
    offset = [(a + b) / 2 for a, b in zip(*sines)]
    print(f"sin_offset_mean_ua = {1e6 * sum(offset) / len(offset):.4f}")

    # collector-emitter headroom
    emitters = []
    for table in tables:
        for tail in ("v(tsa)", "v(tsb)", "v(tca)", "v(tcb)"):
            values = column(table, tail)
            emitters += [values[0], values[-1], max(values), min(values)]
    print(f"vce_min_v = {collector - max(emitters):.4f}")
    print(f"vce_max_v = {collector - min(emitters):.4f}")

    # base current share of the tails
    collected = sum(-column(tables[0], name)[0] for name in ("i(vsp)", "i(vsn)", "i(vcp)", "i(vcn)"))
    print(f"beta_eff = {collected / (4 * 20e-6 - collected):.1f}")

    # quadrature code ends
    angles = {}
    for code in (0, 31):
        (_, phase_s, _), (_, phase_c, _), code_tables, _ = signal(folder, f"quad{code}", span)
        angles[code] = wrap(phase_c - phase_s - 90)
        print(f"quad_code{code}_deg = {angles[code]:.4f}")
        print(f"iq_quad{code}_node_v = {max(column(code_tables[0], 'v(iqd)')):.4f}")
    print(f"quad_step_deg = {(angles[31] - angles[0]) / 31:.4f}")

    # index code that minimises the span residual, from a parabola in THD squared
    # The fit floor is an estimate; a negative floor prints as zero.
    codes = (12, 16, 20)
    squares = []
    for code in codes:
        name = "mid" if code == 16 else f"index{code}"
        (_, _, thd_s), (_, _, thd_c), _, _ = signal(folder, name, span)
        print(f"thd_sin_index{code}_pct = {thd_s:.4f}")
        squares.append((thd_s ** 2, thd_c ** 2))
    fits = [parabola_minimum(codes, [pair[k] for pair in squares]) for k in (0, 1)]
    total = parabola_minimum(codes, [a + b for a, b in squares])
    if total is None or None in fits:
        print("index fit has no minimum")
        return
    best = min(31, max(0, round(total[0])))
    print(f"index_trim_code = {best}")
    for label, fit, pair_index in (("sin", fits[0], 0), ("cos", fits[1], 1)):
        vertex, curvature, _ = fit
        floor = squares[1][pair_index] - curvature * (16 - vertex) ** 2
        predicted = math.sqrt(max(0.0, floor + curvature * (best - vertex) ** 2))
        print(f"thd_{label}_fit_pct = {predicted:.4f}")


if __name__ == "__main__":
    main()
