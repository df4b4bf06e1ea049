#!/usr/bin/env python3
# Datasheet plots

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from luzquad import measure, model, modelbench, post, trim, trimmed  # noqa: E402
from luzquad.measure import MeasureError  # noqa: E402


def plot_channel(record, output, plt):
    time = record["time"] * 1e6
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(time, record["v(outip,outin)"], label="OUTIP-OUTIN", linewidth=0.8)
    axes.plot(time, record["v(outqp,outqn)"], label="OUTQP-OUTQN", linewidth=0.8)
    axes.plot(time, record["v(inp,inn)"], label="INP-INN", linewidth=0.8, color="grey")
    # phase step of the channel bench at start + 3 periods
    axes.axvline(310, color="black", linewidth=0.5, linestyle=":")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V, differential")
    axes.set_title("Full-scale input at 10 kHz, 0 then 120 degrees (extracted core, tt, trimmed codes)", fontsize=9)
    axes.legend(fontsize=7, loc="lower right")
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_shapes(folder, output, plt):
    record = measure.read_wrdata(os.path.join(folder, "quadrature.dat"))
    rows = post.stair_points(record, trimmed.POINTS, 1, post.FULL_SCALE, -2 * post.FULL_SCALE, trimmed.HOLD, trimmed.START)
    sine, cosine = trim.plus_shape_figures(rows)[:2]
    theta = np.degrees(trim.ANGLES)
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    axes.plot(theta, sine, "o-", markersize=2, linewidth=0.8, label="I shape")
    axes.plot(theta, cosine, "o-", markersize=2, linewidth=0.8, label="Q shape")
    axes.set_xlabel("ramp phase from the wrap (degrees)")
    axes.set_ylabel("V, differential")
    run = os.path.basename(os.path.normpath(folder)).replace("_", " ")
    axes.set_title(f"Trimmed DC shapes at plus full scale, mean of both chop states ({run})", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def plot_magnitude(path, output, plt):
    readings = modelbench.magnitude_readings(measure.read_wrdata(path))
    errors, _ = model.magnitude_errors(readings)
    figure, axes = plt.subplots(figsize=(7, 3.2), dpi=100)
    for phase in sorted({reading[1] for reading in readings}):
        runs = sorted((amplitude, error) for (amplitude, run_phase, _, _), error in zip(readings, errors)
                      if run_phase == phase)
        axes.plot([100 * amplitude / model.FULL_SCALE for amplitude, _ in runs], [error for _, error in runs],
                  "o-", markersize=2, linewidth=0.8, label=f"{phase:g} deg")
    axes.set_xlabel("input, percent of full scale")
    axes.set_ylabel("magnitude error, % of G")
    corner = os.path.basename(os.path.dirname(os.path.abspath(path))).replace("_", " ")
    axes.set_title(f"Vector magnitude error (model, {corner}, trimmed codes)", fontsize=9)
    axes.legend(fontsize=6, ncol=4)
    axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from bench records.")
    parser.add_argument("--channel", required=True, help="channel.dat of the channel bench at tt")
    parser.add_argument("--quadrature", required=True, help="run folder of the quadrature bench, such as spec/quadrature/tt_sample_1")
    parser.add_argument("--magnitude", required=True, help="magnitude.dat of the model bench at tt")
    parser.add_argument("--out", default="doc/img", help="folder for the PNG files")
    arguments = parser.parse_args()
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plot_datasheet: matplotlib is not installed", file=sys.stderr)
        return 1
    os.makedirs(arguments.out, exist_ok=True)
    try:
        print("drawing the channel waveforms")
        plot_channel(measure.read_wrdata(arguments.channel, ["v(outip,outin)", "v(outqp,outqn)", "v(inp,inn)"]),
                     os.path.join(arguments.out, "channel_tt.png"), plt)
        print("drawing the DC shapes")
        plot_shapes(arguments.quadrature, os.path.join(arguments.out, "shapes_tt.png"), plt)
        print("drawing the magnitude error")
        plot_magnitude(arguments.magnitude, os.path.join(arguments.out, "magnitude_tt.png"), plt)
    except (MeasureError, KeyError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    print(f"plots written to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
