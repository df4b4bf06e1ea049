# Tests of the model benches' record reading

import math

import numpy as np
import pytest

from luzquad import model, modelbench
from luzquad.measure import MeasureError

PERIOD = 1 / modelbench.FREQUENCY


def _magnitude_record(gain=0.97, ratio=1.0, wrong_run=None):
    """A record of the magnitude runs: constant outputs in each run at its level and phase."""
    runs = modelbench.LEVELS * modelbench.PHASES
    # time points on every wrap, as the ramp's breakpoints put them there
    time = np.r_[0.0, modelbench.START + np.linspace(0, runs * modelbench.RUN_CYCLES * PERIOD, runs * 300 + 1)]
    run = np.maximum(np.floor((time - modelbench.START - PERIOD / 4) / (modelbench.RUN_CYCLES * PERIOD)), 0).astype(int)
    amplitude = model.FULL_SCALE * (1 + run % modelbench.LEVELS) / modelbench.LEVELS
    phase = 30.0 * (run // modelbench.LEVELS)
    if wrong_run is not None:
        amplitude = np.where(run == wrong_run, amplitude * 1.01, amplitude)
    signal = amplitude * np.sin(2 * np.pi * modelbench.FREQUENCY * (time - modelbench.START) + np.radians(phase))
    out_i = gain * amplitude / model.FULL_SCALE * np.cos(np.radians(phase))
    out_q = ratio * gain * amplitude / model.FULL_SCALE * np.sin(np.radians(phase))
    return {"time": time, "v(outip,outin)": out_i, "v(outqp,outqn)": out_q, "v(input)": signal}


def test_magnitude_readings_known_answer():
    readings = modelbench.magnitude_readings(_magnitude_record(ratio=1.004))
    assert len(readings) == 120
    amplitude, phase, out_i, out_q = readings[10 * 3 + 9]
    assert (amplitude, phase) == (0.5, 90.0)
    assert out_q == pytest.approx(1.004 * 0.97, rel=1e-6)
    error, gain = model.magnitude_error(readings)
    print(f"magnitude error {error:.4f} %, gain {gain:.5f} V")
    assert gain == pytest.approx(0.97, rel=1e-9)
    assert error == pytest.approx(0.4, rel=1e-4)


def test_magnitude_readings_refuse_a_run_off_its_level():
    with pytest.raises(MeasureError, match="run 57"):
        modelbench.magnitude_readings(_magnitude_record(wrong_run=57))


def test_magnitude_readings_refuse_a_short_record():
    record = _magnitude_record()
    keep = record["time"] < 0.3
    with pytest.raises(MeasureError):
        modelbench.magnitude_readings({name: values[keep] for name, values in record.items()})
