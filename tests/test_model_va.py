# The Verilog-A model against the equations that its parameters are fitted with

import subprocess
from pathlib import Path

import numpy as np
import pytest

from luzquad import measure, model

OSDI = Path(__file__).resolve().parents[1] / "build" / "model" / "luzquad.osdi"
PARAMETERS = model.Parameters(gm=24.9e-6, g3=1.5e-7, i0=19.7e-6, alpha=2.9, beta=900.0, itap=19.2e-6, span=1.31,
                              span_error=0.002, shaper_gain=-1.002, sine_phase=0.4, skew=-0.3, ratio=0.996,
                              rt=-215.8e3, tau=2.13e-6, offset_i=1.5e-3, offset_q=-0.7e-3, imbalance_i=2e-3)
CODES = {"index": 18, "phase": 29, "quad": 17, "qgain": 14}
BITS = {"index": 5, "phase": 6, "quad": 5, "qgain": 5}
INPUT = 0.5


def _deck(folder, chop):
    pins = []
    sources = []
    for name, bits in BITS.items():
        for bit in reversed(range(bits)):
            pins.append(f"{name}{bit}")
            sources.append(f"v{name}{bit} {name}{bit} 0 {3.3 * ((CODES[name] >> bit) & 1)}")
    lines = ["luzquad model at DC ramp points", PARAMETERS.card(), "vdd vdd 0 3.3", "vdiff diff 0 0",
             "brampp rampp 0 v = 1.2 + v(diff)/2", "brampn rampn 0 v = 1.2 - v(diff)/2",
             f"vinp inp 0 {1.2 + INPUT / 2}", f"vinn inn 0 {1.2 - INPUT / 2}", f"vchop chop 0 {3.3 * chop}", *sources,
             "nmodel vdd 0 inp inn rampp rampn chop outip outin outqp outqn " + " ".join(pins) + " luzquad_fit",
             "rloadi outip outin 200k", "rloadq outqp outqn 200k",
             ".control", f"pre_osdi {OSDI}", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"dc vdiff {-0.48 * PARAMETERS.span} {0.48 * PARAMETERS.span} {0.06 * PARAMETERS.span}",
             "wrdata points.dat v(diff) v(outip,outin) v(outqp,outqn)", ".endc", ".end"]
    path = folder / f"chop{chop}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def _expected(ramp, chop):
    """Outputs by the equations of luzquad.model, with the codes stepped away from the trimmed ones."""
    p = PARAMETERS
    scale = 1 + model.INDEX_STEP / 100 * (CODES["index"] - p.index_trim)
    fraction = ramp / (p.span * scale)
    sine_phase = p.sine_phase - model.PHASE_STEP * (CODES["phase"] - p.phase_trim)
    cosine_phase = p.sine_phase + p.skew + model.QUAD_STEP * (CODES["quad"] - p.quad_trim)
    load = 2 * p.i0 / (p.beta * p.itap * scale)
    sine = p.shaper_gain * model.gilbert(model.ladder_angle(fraction, p.span_error, sine_phase), p.alpha * scale, load)
    cosine = p.shaper_gain * model.gilbert(model.ladder_angle(fraction, p.span_error, cosine_phase, cosine=True),
                                           p.alpha * scale, load)
    c = 1 - 2 * chop
    signal = 2 * (p.gm * INPUT + p.g3 * INPUT ** 3)
    ratio = p.ratio * (1 + model.QGAIN_STEP / 100 * (CODES["qgain"] - p.qgain_trim))
    out_i = p.rt * p.forward * (signal * sine + c * p.i0 * p.imbalance_i) + p.offset_i
    out_q = p.rt * p.forward * ratio * (signal * cosine + c * p.i0 * p.imbalance_q) + p.offset_q
    return out_i, out_q


@pytest.mark.parametrize("chop", [0, 1])
def test_verilog_a_follows_the_equations(tmp_path, chop):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model")
    deck = _deck(tmp_path, chop)
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    record = measure.read_wrdata(str(tmp_path / "points.dat"))
    out_i, out_q = _expected(record["v(diff)"], chop)
    print(f"largest difference: I {np.max(np.abs(record['v(outip,outin)'] - out_i)):.3g} V, "
          f"Q {np.max(np.abs(record['v(outqp,outqn)'] - out_q)):.3g} V")
    assert np.allclose(record["v(outip,outin)"], out_i, rtol=0, atol=2e-6)
    assert np.allclose(record["v(outqp,outqn)"], out_q, rtol=0, atol=2e-6)
    assert np.max(np.abs(out_i)) > 0.5
