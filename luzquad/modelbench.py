# Command benches of the model: its magnitude error, and its agreement with the transistors

import subprocess
import sys
from pathlib import Path

from . import measure, model, post, trimmed
from .measure import MeasureError

ROOT = Path.cwd()
OSDI = ROOT / "build" / "model" / "luzquad.osdi"
SHAPE_POINTS = 32

# transistor and model runs of the agreement share this timing (benches/agreement.spice)
FREQUENCY = 1e3
START = 20e-6
SETTLE = 20e-6
CYCLES = 2

REPORTED = ("gm_ua_per_v", "g3_ua_per_v3", "alpha", "beta", "span_error_pct", "sine_phase_deg", "skew_deg",
            "eta_sin", "rt_kohm", "tau_us")

# magnitude runs (benches/model/magnitude.spice)
LEVELS = 10
PHASES = 12
RUN_CYCLES = 3


def _folder():
    return Path(trimmed._environment("SIGNOFF_DIR"))


def _record(name):
    return measure.read_wrdata(str(_folder() / name))


def code_lines(codes):
    """Parameters of benches/model/code_pins.spice, which drives the code pins of the block runs and of
    the model. The block runs hold the codes at the cells' own pins, so they take no part in the way
    the channel's codes reach the core."""
    return [f".param {name.lower()}_code={int(value)}" for name, value in codes.items()]


def fit(codes):
    """Block runs at the corner with the trimmed codes, and the model's parameters from them."""
    trimmed.simulate("model/front", "front", {}, tester=False, extra=code_lines(codes))
    vi, shapes = _record("front_vi.dat"), _record("front_shapes.dat")

    # hold the cores' emitters and middle taps where the shaper section put them
    levels = {name: model.value_at(vi, column, "v(vd)", 0) for name, column in
              (("emitter", "v(esa)"), ("tap_sine", "v(st2)"), ("tap_cosine", "v(ct2)"), ("collector", "i(vsp)"))}
    extra = [f".param {name}={value:.9g}" for name, value in levels.items()]
    trimmed.simulate("model/iv", "iv", {}, tester=False, extra=extra)
    parameters, figures = model.block_parameters(vi, shapes, _record("iv_low.dat"), _record("iv_high.dat"),
                                                 _record("iv_ac.dat"), codes, SHAPE_POINTS)
    # print the main block figures, and log the others
    for name, value in figures.items():
        if name in REPORTED:
            post._print(name, value)
        else:
            print(f"block {name}: {value:.6g}", file=sys.stderr)
    return parameters


def run_model(template, name, parameters, codes, extra=()):
    """The model alone in ngspice: the template deck with the fitted card, at the corner's supply."""
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI.relative_to(ROOT)} is missing: run make model")
    folder = _folder()
    card = folder / "luzquad_fit.spice"
    card.write_text(parameters.card() + "\n")
    body = trimmed._flatten(ROOT / "benches" / "model" / f"{template}.spice")
    title, body = body[0], body[1:]
    end = max((number for number, line in enumerate(body) if line.strip().lower() == ".end"), default=None)
    if end is None:
        raise MeasureError(f"benches/model/{template}.spice has no .end")
    vdd = trimmed._environment("SIGNOFF_VDD")
    # the ramp spans RSPAN of the block run, as the ramp generator reads it
    deck = [title, f".param vdd={vdd}", f'.include "{card}"', *body[:end], *code_lines(codes),
            f".param span={parameters.span:.9g}", *extra, ".end"]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    print(f"{name}: simulating the model, benches/model/{template}.spice", file=sys.stderr)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    failure = trimmed.FAILURE.search(log.read_text(errors="replace"))
    if status or failure:
        raise MeasureError(f"{name}: ngspice failed ({failure.group(0).strip() if failure else f'exit status {status}'}), see {log.name}")


def magnitude_readings(record):
    """(amplitude, phase, I, Q) of every run of the magnitude record."""
    time = post._column(record, "time")
    period = 1 / FREQUENCY
    readings = []
    for run in range(LEVELS * PHASES):
        first = START + (run * RUN_CYCLES + 1) * period
        amplitude = model.FULL_SCALE * (1 + run % LEVELS) / LEVELS
        phase = 360 / PHASES * (run // LEVELS)
        out_i = measure.cycle_mean(time, post._column(record, "v(outip,outin)"), first, period, 2)
        out_q = measure.cycle_mean(time, post._column(record, "v(outqp,outqn)"), first, period, 2)
        # The record's own input must be the run's level and phase, within what a fit over about
        # a hundred points a cycle gives.
        fitted, turned, _ = measure.fit_tone(time, post._column(record, "v(input)"), FREQUENCY, first, first + 2 * period,
                                            reference=START)
        if abs(fitted - amplitude) > 1e-4 * amplitude or abs(post._wrap(turned - phase)) > 0.05:
            raise MeasureError(f"run {run}: the input reads {fitted:.6g} V at {turned:.4g} deg, "
                               f"not {amplitude:g} V at {phase:g} deg")
        readings.append((amplitude, phase, out_i, out_q))
    return readings


def magnitude(arguments):
    result = trimmed.run_trim()
    parameters = fit(result.codes)
    run_model("magnitude", "magnitude", parameters, result.codes)
    error, gain = model.magnitude_error(magnitude_readings(_record("magnitude.dat")))
    post._print("magnitude_error_pct", error)
    post._print("gain_v", gain)
    post._print("ratio_qi", parameters.ratio)
    post._print("strict_reruns", trimmed.reruns)


def _in_phase(record, first):
    time = post._column(record, "time")
    out_i = measure.cycle_mean(time, post._column(record, "v(outip,outin)"), first, 1 / FREQUENCY, CYCLES)
    amplitude, phase, _ = measure.fit_tone(time, post._column(record, "v(inp,inn)"), FREQUENCY, first,
                                           first + CYCLES / FREQUENCY, reference=START)
    return out_i, amplitude, phase


def agreement(arguments):
    result = trimmed.run_trim()
    parameters = fit(result.codes)
    first = START + SETTLE

    # whole channel on transistors, then the model at the tone its pins saw
    trimmed.from_operating_point("agreement", "agreement", result.codes, tester=False)
    transistors, amplitude, phase = _in_phase(_record("agreement.dat"), first)
    print(f"transistors: I = {transistors:.6f} V, input {amplitude:.6f} V at {phase:.4f} deg", file=sys.stderr)
    run_model("agreement", "agreement_model", parameters, result.codes,
              extra=[f".param amplitude={amplitude:.9g} phase={phase:.9g}"])
    modelled, model_amplitude, model_phase = _in_phase(_record("agreement_model.dat"), first)
    print(f"model: I = {modelled:.6f} V, input {model_amplitude:.6f} V at {model_phase:.4f} deg", file=sys.stderr)
    post._print("error_pct", 100 * abs(modelled - transistors) / model.OUTPUT_FULL_SCALE)
    post._print("transistor_i_v", transistors)
    post._print("model_i_v", modelled)
    post._print("strict_reruns", trimmed.reruns)


BENCH_RUNS = {"model": magnitude, "agreement": agreement}


def main(argv=None):
    return post.run_command(BENCH_RUNS, "luzquad.modelbench", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
