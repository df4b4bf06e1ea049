# Noise estimate tests

import math

import numpy as np
import pytest

from luzquad import noise
from luzquad.measure import MeasureError


def write_raw(path, vectors, flags="real"):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.10e}")
        lines += [f"\t{vectors[name][point]:.10e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


def record(rppd_body=3e-7, mos=4e-7):
    frequency = np.array([1e2, 1e3, 1e4])
    body = np.full(3, rppd_body)
    transistor = np.full(3, mos)
    total = np.sqrt(body ** 2 + transistor ** 2)
    return {"frequency": frequency,
            "inoise_spectrum": total / 4,
            "onoise_n.x1.xr1.nr1": body,
            "onoise_n.x1.xr1.nr1_body thermal noise": body,
            "onoise_n.x1.xm1.nsg13_hv_nmos": transistor,
            "onoise_n.x1.xm1.nsg13_hv_nmos_flicker": transistor,
            "onoise_spectrum": total}


def test_rppd_share_from_leaf_generators(tmp_path):
    write_raw(tmp_path / "noise.raw", record())
    frequency, rppd, total = noise.contributions(noise.read_ascii_raw(tmp_path / "noise.raw"))
    assert rppd / total == pytest.approx(np.full(3, 9 / 25), rel=1e-6)


def test_double_counted_generators_fail(tmp_path):
    vectors = record()
    vectors["onoise_spectrum"] = vectors["onoise_spectrum"] / 2
    write_raw(tmp_path / "noise.raw", vectors)
    with pytest.raises(MeasureError, match="add up"):
        noise.contributions(noise.read_ascii_raw(tmp_path / "noise.raw"))


def test_garbled_or_short_rawfile_fails(tmp_path):
    write_raw(tmp_path / "noise.raw", record())
    text = (tmp_path / "noise.raw").read_text()
    (tmp_path / "short.raw").write_text(text[:-40])
    (tmp_path / "word.raw").write_text(text.replace("3.0000000000e-07", "three", 1))
    write_raw(tmp_path / "complex.raw", record(), flags="complex")
    for name in ("short.raw", "word.raw", "complex.raw", "missing.raw"):
        with pytest.raises(MeasureError):
            noise.read_ascii_raw(tmp_path / name)


def test_sigma_of_a_sine_weighted_mean():
    # 1 uV/rtHz over 2 cycles of 1 kHz: sqrt(1e-12 / 2e-3)
    assert noise.mean_sigma(1e-6, 1e3, 2) == pytest.approx(math.sqrt(1e-12 / 2e-3), rel=1e-9)
    assert noise.mean_sigma(1e-6, 1e3, 8) == pytest.approx(noise.mean_sigma(1e-6, 1e3, 2) / 2, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.mean_sigma(1e-6, 1e3, 0)


def test_sigma_formula_against_simulated_white_noise():
    rng = np.random.default_rng(7)
    rate, frequency, cycles, density = 200e3, 1e3, 2, 1e-6
    length = int(rate * cycles / frequency)
    time = np.arange(length) / rate
    # one-sided density S gives a sample variance of S rate / 2
    samples = rng.normal(0, density * math.sqrt(rate / 2), size=(2000, length))
    readings = 2 * np.mean(samples * np.sin(2 * np.pi * frequency * time), axis=1)
    assert np.std(readings) == pytest.approx(noise.mean_sigma(density, frequency, cycles), rel=0.05)


def test_interpolation_is_log_log_and_bounded():
    frequency = np.array([1e2, 1e4])
    density = np.array([1e-6, 1e-8])
    assert noise.interpolate(frequency, density, 1e3) == pytest.approx(1e-7, rel=1e-9)
    with pytest.raises(MeasureError):
        noise.interpolate(frequency, density, 1e5)
