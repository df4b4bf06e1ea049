"""Shaper core THD figures"""

import os
import pathlib
import sys

import numpy as np

from luzquad import measure
from luzquad.measure import MeasureError

START = 20e-6
COLLECTOR = 2.2
TAILS = ("v(tsa)", "v(tsb)", "v(tca)", "v(tcb)")


def thd(folder):
    """THD of both shapers at 1 and 10 kHz over one period that holds the flyback, and the Vce range."""
    figures, emitters = {}, []
    for label, frequency in (("1k", 1e3), ("10k", 10e3)):
        record = measure.read_wrdata(folder / f"core_{label}.dat", ["time", "sine", "cosine", *TAILS])
        period = 1 / frequency
        for column, name in (("sine", "sin"), ("cosine", "cos")):
            figures[f"thd_{name}_{label}_pct"] = measure.record_thd_percent(record["time"], record[column], START + period / 2, period)
        emitters += [record[tail][record["time"] >= START] for tail in TAILS]
    print(f"worst_pct = {max(figures.values()):.5g}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    print(f"vce_min_v = {COLLECTOR - max(np.max(values) for values in emitters):.4f}")
    print(f"vce_max_v = {COLLECTOR - min(np.min(values) for values in emitters):.4f}")


def span(folder, scales):
    """DC-shape THD at each span scale, and the scale where a parabola in THD squared has its vertex."""
    squares = []
    for scale in scales:
        record = measure.read_wrdata(folder / f"span_{scale}.txt", ["i(vsp)", "i(vsn)", "i(vcp)", "i(vcn)"])
        sine = measure.thd_percent(record["i(vsn)"] - record["i(vsp)"])
        cosine = measure.thd_percent(record["i(vcn)"] - record["i(vcp)"])
        print(f"scale {scale}: sine {sine:.4f} %, cosine {cosine:.4f} %", file=sys.stderr)
        squares.append(sine ** 2 + cosine ** 2)
    values = [float(scale) for scale in scales]
    curvature, slope, _ = np.polyfit(values, squares, 2)
    if curvature <= 0:
        raise MeasureError("THD squared has no minimum over the span scales")
    print(f"span_optimum = {-slope / (2 * curvature):.5f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print(f"reading core records in {folder}", file=sys.stderr)
    try:
        if argv[:1] == ["span"] and len(argv) >= 4:
            span(folder, argv[1:])
        elif not argv:
            thd(folder)
        else:
            print("usage: python3 -m luzquad.core_thd [span SCALE SCALE SCALE ...]", file=sys.stderr)
            return 2
    except MeasureError as error:
        print(f"core_thd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
