# Control logic: reset test and self-checking bench around the model

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import measure, register, trim
from .measure import MeasureError
from .register import MID_CODES, RegisterError

LEVEL = 1.2
BIT_PERIOD = 100e-9
BIT_EDGE = 2e-9
HOLD = 25e-6
RAMP_EDGE = 1e-6
REF_EDGE = 2e-9
REF_HIGH = 2e-6
SPAN = 1.32

# Core offset terms and fixed parameters that the bench gives the model
RT = 216e3
I0 = 20e-6
BETA = 300
IMBALANCE_I = 0.02
IMBALANCE_Q = -0.015

RESET_TESTS = {"RTL": "build/logic/reset_rtl.vvp", "gate netlist": "build/logic/reset_gates.vvp"}
BUILT = ("build/cosim/luzquad_ctrl.vvp", "build/model/luzquad.osdi")

CODE_PINS = [f"{name.lower()}{bit}" for name, width in register.FIELDS for bit in reversed(range(width))]

# One code moved at a time, each away from mid in a bit pattern that is not its own mirror image
SETTINGS = (
    ("QGAIN moved", {"QGAIN": 27}),
    ("PHASE moved", {"PHASE": 9}),
    ("QUAD moved", {"QUAD": 5}),
    ("INDEX moved", {"INDEX": 26}),
)


class LogicError(RuntimeError):
    """A test that could not run or gave no readable result."""


# Reset test
def parse_reset_output(text, name="reset test"):
    """Unknown outputs and outputs off their reset value, from the Icarus reset test's output."""
    values = {}
    for key in ("unknown_outputs", "reset_errors"):
        found = re.findall(rf"^{key} = (\d+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise LogicError(f"{name}: expected one '{key} = N' line, found {len(found)}")
        values[key] = int(found[0])
    if not re.search(r"\$finish called", text):
        raise LogicError(f"{name}: the test did not reach its end")
    return values["unknown_outputs"], values["reset_errors"]


def run_reset_tests(root):
    unknown = wrong = 0
    for label, path in RESET_TESTS.items():
        vvp = Path(root, path)
        if not vvp.is_file():
            raise LogicError(f"{path} is missing: run make all")
        result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True)
        if result.returncode != 0:
            raise LogicError(f"reset test on the {label} exited with {result.returncode}: {result.stderr.strip()}")
        for line in result.stdout.splitlines():
            if not line.startswith(("unknown_outputs", "reset_errors")):
                print(f"reset test, {label}: {line}", file=sys.stderr)
        counts = parse_reset_output(result.stdout, f"reset test on the {label}")
        print(f"reset test, {label}: {counts[0]} unknown outputs, {counts[1]} outputs off their reset value",
              file=sys.stderr)
        unknown += counts[0]
        wrong += counts[1]
    return unknown, wrong


# Bench plan
@dataclass
class Plan:
    """Stimulus of the bench and the moments at which it is read."""
    register_segments: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    ref_edges: list = field(default_factory=list)
    reset_pulses: list = field(default_factory=list)
    ramp: list = field(default_factory=lambda: [(0.0, float(trim.FRACTIONS[0]))])
    chop_checks: list = field(default_factory=list)
    passes: list = field(default_factory=list)
    stop: float = 0.0


def chop_state(plan, time):
    """Chop phase that the logic must show at a time: REF edges since the last reset, modulo 2."""
    last_reset = max([end for start, end in plan.reset_pulses if end <= time], default=None)
    if last_reset is None:
        raise LogicError(f"no reset before {time} s")
    return sum(1 for edge in plan.ref_edges if last_reset < edge <= time) % 2


def build_plan():
    plan = Plan()
    codes = dict(MID_CODES)

    # Reset, then read the held codes back
    # RSTN starts high and falls after time zero. d_cosim sets Icarus's inputs before its processes
    # wait on them, so a reset held low from time zero is never seen and the registers stay unknown.
    plan.reset_pulses.append((0.5e-6, 1.5e-6))
    plan.reads.append((2e-6, dict(MID_CODES), "after power-up reset"))
    plan.register_segments.append((2e-6, register.read_slots()))

    # Toggle the chop phase with a burst of REF edges
    for number in range(4):
        edge = 10e-6 + 4e-6 * number
        plan.ref_edges.append(edge)
        plan.chop_checks.append((edge + 2e-6, f"REF edge {number + 1} of the burst"))

    def measure_pass(start, label, codes):
        points = []
        for number in range(2 * trim.POINTS):
            begin = start + number * HOLD
            fraction = float(trim.FRACTIONS[number % trim.POINTS])
            plan.ramp.append((begin, fraction))
            points.append((begin + HOLD - 0.5e-6, fraction))
            if number == trim.POINTS:
                plan.ref_edges.append(begin)
        plan.passes.append((label, dict(codes), points))
        return start + 2 * trim.POINTS * HOLD

    # Measure at the mid codes after reset
    end = measure_pass(30e-6, "mid codes after reset", codes)

    # Load each setting, read it back and measure
    for label, moved in SETTINGS:
        codes = dict(MID_CODES, **moved)
        load = end + 2e-6
        plan.register_segments.append((load, register.write_slots(codes) + register.read_slots()))
        plan.reads.append((load + (register.FRAME_BITS + 1) * BIT_PERIOD, dict(codes), f"after loading {label}"))
        end = measure_pass(end + 20e-6, label, codes)

    # Reset again: mid codes back, read back and measured
    plan.reset_pulses.append((end + 2e-6, end + 3e-6))
    plan.reads.append((end + 5e-6, dict(MID_CODES), "after a second reset"))
    plan.register_segments.append((end + 5e-6, register.read_slots()))
    end = measure_pass(end + 20e-6, "mid codes after a second reset", MID_CODES)
    plan.stop = end + 2e-6
    return plan


def _pwl(name, plus, points):
    pairs = [f"{time:.12g} {value:.6g}" for time, value in points]
    lines = [f"{name} {plus} 0 pwl("]
    for first in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[first:first + 6]))
    lines.append("+ )")
    return lines


def _steps(initial, changes, edge):
    """PWL points of a level that changes at given times over an edge."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        if time > points[-1][0]:
            points.append((time, level))
        points.append((time + edge, value))
        level = value
    return points


def stimulus(plan):
    """The stimulus file of the deck."""
    lines = ["* logic bench stimulus, written by luzquad.logic"]
    lines.append(register.pwl_sources(plan.register_segments, BIT_PERIOD, BIT_EDGE, LEVEL,
                                      nodes=("trim_sck_source", "trim_sdi_source", "trim_ld_source")).rstrip())

    reset_changes = []
    for start, end in plan.reset_pulses:
        reset_changes += [(start, 0.0), (end, LEVEL)]
    lines += _pwl("vrstn", "rstn_source", _steps(0.0 if plan.reset_pulses[0][0] == 0 else LEVEL,
                                                  [change for change in reset_changes if change[0] > 0], REF_EDGE))
    ref_changes = []
    for edge in sorted(plan.ref_edges):
        ref_changes += [(edge, LEVEL), (edge + REF_HIGH, 0.0)]
    lines += _pwl("vref", "ref_source", _steps(0.0, ref_changes, REF_EDGE))

    # Ramp pins about a 1.2 V common mode
    ramp = [(time, fraction * SPAN) for time, fraction in plan.ramp]
    ramp_points = _steps(ramp[0][1], ramp[1:], RAMP_EDGE)
    lines += _pwl("vrampp", "rampp_source", [(time, 1.2 + value / 2) for time, value in ramp_points])
    lines += _pwl("vrampn", "rampn_source", [(time, 1.2 - value / 2) for time, value in ramp_points])

    lines.append(f".model signal_path luzquad_model span={SPAN:g} rt={RT:g} i0={I0:g} beta={BETA:g} "
                 f"imbalance_i={IMBALANCE_I:g} imbalance_q={IMBALANCE_Q:g}")
    lines.append(f".tran 10n {plan.stop:.9g} 0 1u")
    return "\n".join(lines) + "\n"


# Bench checks
class Checks:
    def __init__(self):
        self.count = 0
        self.failures = []

    def check(self, passed, text):
        self.count += 1
        if not passed:
            self.failures.append(text)
            print(f"FAIL {text}", file=sys.stderr)
        return passed


def _sample(record, name, times):
    return np.interp(times, record["time"], record[name])


def _logic_level(value):
    """0 or 1 from a bridge output, None where it is neither."""
    fraction = value / LEVEL
    if fraction < 0.3:
        return 0
    if fraction > 0.7:
        return 1
    return None


def _wrap(angle):
    return (angle + 180) % 360 - 180


def expected_moves(codes):
    """Moves of the pass figures from the mid codes: sine and cosine phase (deg), Q/I ratio
    (relative) and span error (percent), from the steps and signs the trim procedure uses."""
    def move(name):
        code = trim.CODES[name]
        return code.sign * code.step * (codes[name] - code.mid)

    # INDEX scales the ladder's period, so the span error moves as its inverse
    index = trim.CODES["INDEX"]
    period = 1 - index.sign * index.step / 100 * (codes["INDEX"] - index.mid)
    return {"sine_phase": move("PHASE"), "cosine_phase": move("QUAD"),
            "ratio": move("QGAIN") / 100, "span_error": 100 * (1 / period - 1)}


# A quarter of a step, so that a code one step off fails
TOLERANCES = {"sine_phase": trim.CODES["PHASE"].step / 4, "cosine_phase": trim.CODES["QUAD"].step / 4,
              "ratio": trim.CODES["QGAIN"].step / 400, "span_error": trim.CODES["INDEX"].step / 4}
UNITS = {"sine_phase": "deg", "cosine_phase": "deg", "ratio": "", "span_error": "%"}


def pass_figures(points):
    """Sine phase, cosine phase, Q/I ratio and span error from the 32 points of one pass."""
    sine, _, sine_phase, cosine_phase, _, ratio = trim.plus_shape_figures(points)
    return {"sine_phase": sine_phase, "cosine_phase": cosine_phase, "ratio": ratio,
            "span_error": 100 * trim.span_error(sine)}


def compare_figures(checks, label, figures, reference, codes):
    """Each figure's move from the reference pass against the move its code should make."""
    moves = expected_moves(codes)
    for name, expected in moves.items():
        # A span change reads the two shapes' amplitudes differently on the grid, so the ratio is
        # not judged where INDEX moved.
        if name == "ratio" and codes["INDEX"] != MID_CODES["INDEX"]:
            continue
        if name == "ratio":
            moved = figures["ratio"] / reference["ratio"] - 1
        elif name == "span_error":
            moved = figures[name] - reference[name]
        else:
            moved = _wrap(figures[name] - reference[name])
        scale = 100 if name == "ratio" else 1
        unit = "%" if name == "ratio" else UNITS[name]
        checks.check(abs(moved - expected) <= TOLERANCES[name],
                     f"{label}: {name} moved {scale * moved:+.4f} {unit}, expected {scale * expected:+.4f} "
                     f"within {scale * TOLERANCES[name]:.4f}")


def evaluate(record, plan):
    """Run every check on the bench record; returns the Checks."""
    checks = Checks()

    # Read-back frames
    for start, codes, label in plan.reads:
        times = register.read_times(start, BIT_PERIOD)
        try:
            bits = register.read_levels(_sample(record, "v(trim_sdo)", times), LEVEL)
            read = register.parse_frame(bits)
        except RegisterError as error:
            checks.check(False, f"read-back {label}: {error}")
            continue
        checks.check(read == codes, f"read-back {label}: read {read}, expected {codes}")

    # Chop phase after each edge of the burst
    for time, label in plan.chop_checks:
        expected = chop_state(plan, time)
        chopo = _logic_level(float(_sample(record, "v(chopo)", [time])[0]))
        chop = _logic_level(float(_sample(record, "v(chop)", [time])[0]))
        checks.check(chopo == expected and chop == expected,
                     f"{label}: CHOPO {chopo}, chop pin {chop}, expected {expected}")

    # Passes: chop phase, code pins, core offset, figures
    reference = None
    for label, codes, points in plan.passes:
        times = [time for time, _ in points]
        out_i = _sample(record, "out_i", times)
        out_q = _sample(record, "out_q", times)
        states = [chop_state(plan, time) for time in times]
        halves = (slice(0, trim.POINTS), slice(trim.POINTS, 2 * trim.POINTS))
        for half in halves:
            expected = states[half][0]
            chopo = [_logic_level(value) for value in _sample(record, "v(chopo)", times[half])]
            chop = [_logic_level(value) for value in _sample(record, "v(chop)", times[half])]
            checks.check(all(value == expected for value in chopo + chop),
                         f"{label}: CHOPO and the chop pin stay {expected} over half a pass")
        pins = {pin: _logic_level(float(_sample(record, f"v({pin})", [times[0]])[0])) for pin in CODE_PINS}
        expected_pins = dict(zip(CODE_PINS, register.frame(codes)))
        checks.check(pins == expected_pins,
                     f"{label}: code pins {''.join(str(pins[pin]) for pin in CODE_PINS)}, "
                     f"expected {''.join(str(expected_pins[pin]) for pin in CODE_PINS)}")

        # Core offset: half the difference between the chop states at each point
        gain_q = 1 + trim.CODES["QGAIN"].step / 100 * (codes["QGAIN"] - MID_CODES["QGAIN"])
        forward = BETA / (BETA + 1)
        for name, output, expected_offset in (("I", out_i, RT * forward * I0 * IMBALANCE_I),
                                              ("Q", out_q, RT * forward * gain_q * I0 * IMBALANCE_Q)):
            low_first = states[0] == 0
            first, second = output[halves[0]], output[halves[1]]
            offset = (first - second) / 2 if low_first else (second - first) / 2
            checks.check(np.all(np.abs(offset - expected_offset) <= 0.01 * abs(expected_offset)),
                         f"{label}: {name} core offset with chop low {np.min(offset) * 1e3:+.2f} to "
                         f"{np.max(offset) * 1e3:+.2f} mV, expected {expected_offset * 1e3:+.2f} mV")

        rows = [(fraction, trim.FULL_SCALE, state, value_i, value_q)
                for (time, fraction), state, value_i, value_q in zip(points, states, out_i, out_q)]
        try:
            figures = pass_figures(rows)
        except trim.TrimError as error:
            checks.check(False, f"{label}: no figures from the pass: {error}")
            continue
        print(f"{label}: sine phase {figures['sine_phase']:+.4f} deg, cosine phase {figures['cosine_phase']:+.4f} deg, "
              f"Q/I {figures['ratio']:.5f}, span error {figures['span_error']:+.4f} %", file=sys.stderr)
        if reference is None:
            reference = figures
            continue
        compare_figures(checks, label, figures, reference, codes)
    return checks


def run_bench(root, folder):
    """Write the stimulus, run the deck and check its record."""
    root = Path(root).resolve()
    for path in BUILT:
        if not Path(root, path).is_file():
            raise LogicError(f"{path} is missing: run make all")
    if shutil.which("ngspice") is None:
        raise LogicError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for path in (*BUILT, "benches/logic/logic_bench.spice", "benches/instruments.spice"):
        shutil.copyfile(Path(root, path), folder / Path(path).name)
    plan = build_plan()
    (folder / "logic_stimulus.spice").write_text(stimulus(plan), encoding="ascii")

    # Run the deck on one thread
    print(f"logic bench: {len(plan.passes)} passes, {len(plan.reads)} read-backs, {plan.stop * 1e3:.2f} ms in {folder}",
          file=sys.stderr)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "logic_bench.log", "w", encoding="utf-8") as log:
        result = subprocess.run(["ngspice", "-b", "logic_bench.spice"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "logic_bench.log").read_text(encoding="utf-8", errors="replace")
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"\berror\b|warning|time reversal", line, re.IGNORECASE)]
    if result.returncode != 0 or problems:
        raise LogicError(f"ngspice exited with {result.returncode}: {'; '.join(problems[:4]) or 'see logic_bench.log'}")
    try:
        record = measure.read_wrdata(folder / "logic_bench.dat",
                                     ["out_i", "out_q", "v(chop)", "v(chopo)", "v(trim_sdo)"] + [f"v({pin})" for pin in CODE_PINS])
    except MeasureError as error:
        raise LogicError(str(error)) from None
    if record["time"][-1] < plan.stop * (1 - 1e-6):
        raise LogicError(f"the record ends at {record['time'][-1]} s, before {plan.stop} s")
    return evaluate(record, plan)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m luzquad.logic (runs in $SIGNOFF_DIR, or build/logic/bench outside signoff)",
              file=sys.stderr)
        return 2
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else root / "build" / "logic" / "bench"
    try:
        unknown, wrong = run_reset_tests(root)
        checks = run_bench(root, folder)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"logic bench: {checks.count} checks, {len(checks.failures)} failed", file=sys.stderr)
    print(f"unknown_outputs = {unknown}")
    print(f"reset_errors = {wrong}")
    print(f"failures = {len(checks.failures)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
