# Bench post-processing

import math
import os
import sys
from collections import namedtuple

import numpy as np

from . import measure
from .measure import MeasureError

FULL_SCALE = 0.5


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set: run this after a bench deck")
    return folder


def _record(name):
    return measure.read_wrdata(os.path.join(_folder(), name))


def _column(record, name):
    if name.lower() not in record:
        raise MeasureError(f"no column {name} in the record")
    return record[name.lower()]


def _wrap(angle):
    return (angle + 180) % 360 - 180


def _print(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def channel_reading(record, frequency, first, cycles, reference):
    """Cycle means of I and Q from first over whole cycles, and the input's amplitude and phase at the pins."""
    period = 1 / frequency
    time = _column(record, "time")
    last = first + cycles * period
    out_i = measure.cycle_mean(time, _column(record, "v(outip,outin)"), first, period, cycles)
    out_q = measure.cycle_mean(time, _column(record, "v(outqp,outqn)"), first, period, cycles)
    amplitude, phase, _ = measure.fit_tone(time, _column(record, "v(inp,inn)"), frequency, first, last, reference=reference)
    return out_i, out_q, amplitude, phase


def channel_error(readings):
    """Worst I or Q error at full scale, percent of the in-phase reading at full scale and 0 degrees.

    readings: (I, Q, input amplitude, input phase in degrees) for each run, the 0 degree run first.
    The ideal channel gives I = G A/FS cos(phase) and Q = G A/FS sin(phase), with the phase of
    A sin(w t + phase) counted from the reference's rising edge. Returns (error_pct, G, common phase)."""
    if len(readings) < 2:
        raise MeasureError("the channel figure needs the 0 degree run and at least one more")
    out_i, _, amplitude, phase = readings[0]
    scale = amplitude / FULL_SCALE * math.cos(math.radians(phase))
    if abs(scale) < 0.5:
        raise MeasureError(f"the first run is not near 0 degrees at full scale (A = {amplitude:.4g} V, phase {phase:.1f} deg)")
    gain = out_i / scale
    if gain <= 0:
        raise MeasureError(f"in-phase reading {out_i:.4g} V at 0 degrees has the wrong sign")
    errors, turns = [], []
    for out_i, out_q, amplitude, phase in readings:
        expected = gain * amplitude / FULL_SCALE
        errors += [abs(out_i - expected * math.cos(math.radians(phase))), abs(out_q - expected * math.sin(math.radians(phase)))]
        turns.append(_wrap(math.degrees(math.atan2(out_q, out_i)) - phase))
    return 100 * max(errors) / gain, gain, float(np.mean(turns))


# Collector-emitter records of every npn13G2 in the channel record: the column prefix of each
# group and its count. The Vbe/R transistor's emitter is at VSS, so its record is its collector.
COLLECTOR_EMITTER = {"shaper cores": ("v(xdut.xcore.xopen.xshaper.", 8),
                     "V/I Vbe/R transistor": ("v(xdut.xcore.xopen.xvi.", 1),
                     "cascode gate diode": ("v(xdut.xcore.xopen.diode,", 1)}


def collector_emitter_groups(record):
    """Collector-emitter records of the channel record by group; a group without exactly its own
    count of columns fails."""
    groups = {}
    for label, (prefix, count) in COLLECTOR_EMITTER.items():
        groups[label] = [values for key, values in record.items() if key.startswith(prefix)]
        if len(groups[label]) != count:
            raise MeasureError(f"the channel record holds {len(groups[label])} of the {count} collector-emitter "
                               f"voltages of the {label}")
    return groups


def channel(arguments):
    frequency = float(arguments[0]) if arguments else 10e3
    start = float(arguments[1]) if len(arguments) > 1 else 10e-6
    period = 1 / frequency
    record = _record("channel.dat")
    # each phase: one settling cycle, then two measured ones (one of each chop state)
    readings = [channel_reading(record, frequency, start + (1 + 3 * run) * period, 2, start) for run in range(2)]
    groups = collector_emitter_groups(record)
    error, gain, turn = channel_error(readings)
    for label, (out_i, out_q, amplitude, phase) in zip(("first", "second"), readings):
        print(f"{label} phase: I = {out_i:.5f} V, Q = {out_q:.5f} V, input {amplitude:.4f} V at {phase:.2f} deg", file=sys.stderr)
    _print("error_pct", error)
    _print("gain_v", gain)
    _print("phase_deg", turn)
    # the supply ramp and the first cycle are start-up, not operation
    time = _column(record, "time")
    for label, columns in groups.items():
        least, greatest = measure.range_since(time, columns, start + period)
        print(f"collector-emitter voltage of the {label}: {least:.4f} to {greatest:.4f} V", file=sys.stderr)
    least, greatest = measure.range_since(time, [column for columns in groups.values() for column in columns], start + period)
    _print("vce_min_v", least)
    _print("vce_max_v", greatest)


# the core's chop pin, as a fraction of VDD
CHOP_LOW = 0.25
CHOP_HIGH = 0.75


def half_step_fractions(points):
    """Ramp points of the tester's grid, as fractions of the span: half steps, so none is on the wrap."""
    return (np.arange(points) + 0.5) / points - 0.5


def chop_states(values):
    """Chop states read at the core's chop pin as a fraction of VDD; a level between the thresholds
    fails."""
    values = np.asarray(values, float)
    undecided = (values > CHOP_LOW) & (values < CHOP_HIGH)
    if np.any(undecided):
        raise MeasureError(f"the chop pin reads {values[undecided][0]:.3f} of VDD, neither low nor high")
    return (values >= CHOP_HIGH).astype(float)


def stair_points(record, points, levels, first, step, hold, start):
    """Rows (fraction, signal, chop, out_i, out_q) at the end of every stair of a tester-mode record.
    The forced values are read back and checked against the grid, and the chop state is read at the
    core's chop pin, so a record out of step with its stairs, or a chop that did not toggle, fails."""
    time = _column(record, "time")
    count = 2 * levels * points
    columns = ("v(fraction)", "v(level)", "chop_state", "v(outip,outin)", "v(outqp,outqn)")
    values = {column: measure.stair_values(time, _column(record, column), hold, count, start) for column in columns}
    index = np.arange(count)
    expected = {"v(fraction)": half_step_fractions(points)[index % points],
                "v(level)": first + step * ((index // points) % levels)}
    for column, target in expected.items():
        if np.max(np.abs(values[column] - target)) > 1e-6:
            raise MeasureError(f"{column} is out of step with the stair grid")
    chop = chop_states(values["chop_state"])
    if np.all(chop == chop[0]):
        raise MeasureError("the chop state never changed during the record")
    return np.column_stack([values["v(fraction)"], values["v(level)"], chop, values["v(outip,outin)"], values["v(outqp,outqn)"]])


def shapes(outputs):
    """Sine and cosine shapes from DC ramp points at plus and minus full scale: the mean of both chop
    states removes the core offset, the difference of both input signs removes the rest."""
    return [((output[0, 0] - output[0, 1]) + (output[1, 0] - output[1, 1])) / 4 for output in outputs]


def plus_shapes(outputs):
    """Sine and cosine shapes from DC ramp points at plus full scale alone. The mean of both chop states
    removes the core offset, and the constant left (the I/V amplifiers' offset) is taken out. The
    figures read from them match those of shapes() while the part of the outputs that is even in the
    input and not chopped is a constant."""
    means = [(output[0, 0] + output[1, 0]) / 2 for output in outputs]
    return [mean - np.mean(mean) for mean in means]


def pins_error(sine, cosine, phases=(0.0, 120.0)):
    """Quasi-static I and Q error at full scale, percent of the part's own in-phase reading at
    0 degrees, from shapes on the half-step grid. An input A sin(theta + phase) that moves slowly
    through the shapes gives I = mean(sine(theta) sin(theta + phase)), and Q likewise."""
    sine, cosine = np.asarray(sine, float), np.asarray(cosine, float)
    theta = 2 * np.pi * (half_step_fractions(len(sine)) + 0.5)
    readings = [(np.mean(sine * np.sin(theta + math.radians(phase))), np.mean(cosine * np.sin(theta + math.radians(phase))))
                for phase in phases]
    gain = readings[0][0] / math.cos(math.radians(phases[0]))
    if gain <= 0:
        raise MeasureError("the in-phase reading at 0 degrees is not positive")
    errors = [max(abs(out_i - gain * math.cos(math.radians(phase))), abs(out_q - gain * math.sin(math.radians(phase))))
              for (out_i, out_q), phase in zip(readings, phases)]
    return 100 * max(errors) / gain


def surface(arguments):
    points = int(arguments[0]) if arguments else 16
    levels = int(arguments[1]) if len(arguments) > 1 else 9
    hold = float(arguments[2]) if len(arguments) > 2 else 40e-6
    start = float(arguments[3]) if len(arguments) > 3 else 100e-6
    if levels < 3:
        raise MeasureError("a surface needs three input levels or more")
    step = 2 * FULL_SCALE / (levels - 1)
    rows = stair_points(_record("surface.dat"), points, levels, -FULL_SCALE, step, hold, start)
    theta = 2 * np.pi * (half_step_fractions(points) + 0.5)
    inputs = (-FULL_SCALE + step * np.arange(levels)) / FULL_SCALE
    for column, name, ideal, slope in ((3, "inlf_i_pct", np.sin(theta), np.abs(np.cos(theta))),
                                       (4, "inlf_q_pct", np.cos(theta), np.abs(np.sin(theta)))):
        # mean of both chop states, rows by ramp point
        output = rows[:, column].reshape(2, levels, points)
        surface_mean = (output[0] + output[1]).T / 2
        # each y value is passed twice over a period, hence the half
        inlf, gain = measure.inlf_2d_percent(inputs, ideal, surface_mean, slope * (2 * np.pi / points) / 2)
        _print(name, inlf)
        print(f"{name}: fitted K = {gain:.5g} V", file=sys.stderr)


def offset(arguments):
    frequency = float(arguments[0]) if arguments else 10e3
    start = float(arguments[1]) if len(arguments) > 1 else 10e-6
    period = 1 / frequency
    record = _record("offset.dat")
    time = _column(record, "time")
    first = start + period
    for column, name in (("v(outip,outin)", "i"), ("v(outqp,outqn)", "q")):
        values = _column(record, column)
        # two cycles: one of each chop state
        _print(f"{name}_mv", 1000 * abs(measure.cycle_mean(time, values, first, period, 2)))
        _print(f"{name}_one_cycle_mv", 1000 * abs(measure.cycle_mean(time, values, first, period, 1, even=False)))


def startup(arguments):
    record = _record("startup.dat")
    time = _column(record, "time")
    tail = time >= time[-1] - 10e-6
    worst, slowest = 0.0, ""
    for name, values in record.items():
        if name == "time":
            continue
        final = float(np.mean(values[tail]))
        settle = measure.settle_time(time, values, 0.0, 0.01, final)
        print(f"{name}: final {final:.4f} V, settled {1e6 * settle:.2f} us after the supply ramp starts", file=sys.stderr)
        if settle > worst:
            worst, slowest = settle, name
    if not slowest:
        raise MeasureError("the start-up record holds no node")
    print(f"slowest: {slowest}", file=sys.stderr)
    _print("settle_us", 1e6 * worst)
    _print("reverse_eb_v", reverse_emitter_base(_record("startup_eb.dat")))


SINE_BASES = ("snear", "st1", "st2", "st3", "st4", "sfar")
COSINE_BASES = ("cnear", "ct1", "ct2", "ct3", "ct4", "cfar")


def reverse_emitter_base(record):
    """Largest emitter-over-base voltage of any core HBT over the record: each core's emitters
    are its two tail nodes and its bases the taps of its own ladder."""
    def nodes(names):
        columns = []
        for name in names:
            found = [key for key in record if key.lower().endswith(f".{name})")]
            if len(found) != 1:
                raise MeasureError(f"the emitter-base record holds {len(found)} columns for {name}")
            columns.append(np.asarray(record[found[0]], dtype=float))
        return np.array(columns)
    worst = -math.inf
    for emitters, bases in ((("tsa", "tsb"), SINE_BASES), (("tca", "tcb"), COSINE_BASES)):
        over = nodes(emitters).max(axis=0) - nodes(bases).min(axis=0)
        worst = max(worst, float(over.max()))
    return worst


def shaper(arguments):
    start = float(arguments[0]) if arguments else 20e-6
    for frequency, label in ((1e3, "1k"), (10e3, "10k")):
        record = _record(f"shaper_{label}.dat")
        time = _column(record, "time")
        period = 1 / frequency
        for column, name in (("sine", "sin"), ("cosine", "cos")):
            _print(f"thd_{name}_{label}_pct", measure.record_thd_percent(time, _column(record, column), start + period, period))


# One wire of a break: a series source vbreakN from the return node to the forward node and a shunt
# source ibreakN into the forward node, both zero at DC (benches/loop_circuit.spice)
Wire = namedtuple("Wire", "returned forward breaker sign", defaults=(1,))
Loop = namedtuple("Loop", "label figures wires")

# Loops of the loop bench, each broken at its own ports of luzquad_core_open. A differential loop
# takes its two wires with opposite signs. Each figure is the worst of the loops that feed it.
LOOPS = {1: Loop("I amplifier, differential", ("pm_dm_deg",), (Wire("outip", "fbip", 1), Wire("outin", "fbin", 2, -1))),
         2: Loop("Q amplifier, differential", ("pm_dm_deg",), (Wire("outqp", "fbqp", 3), Wire("outqn", "fbqn", 4, -1))),
         3: Loop("I amplifier, output common mode", ("pm_ocm_deg", "pm_aux_deg"), (Wire("cmoi", "cmii", 5),)),
         4: Loop("Q amplifier, output common mode", ("pm_ocm_deg", "pm_aux_deg"), (Wire("cmoq", "cmiq", 6),)),
         5: Loop("I amplifier, input common mode", ("pm_icm_deg", "pm_aux_deg"), (Wire("cms_out", "cms_in", 7),)),
         6: Loop("Q amplifier, input common mode", ("pm_icm_deg", "pm_aux_deg"), (Wire("cmc_out", "cmc_in", 8),)),
         7: Loop("V/I converter, Vbe/R bias loop", ("pm_aux_deg",), (Wire("qco", "qci", 9),))}

INJECTIONS = ("voltage", "current")
SWEEP = "dec 20 10 1g"


def _signed(terms):
    text = " ".join(f"{'+' if sign > 0 else '-'} {term}" for sign, term in terms)
    return text[2:] if text.startswith("+ ") else text


def loop_control(loops=None, sweep=SWEEP):
    """The loop deck's control block: two AC runs for each loop, a series voltage and then a shunt
    current injected at its break, each writing the return and forward sides to its own record."""
    loops = LOOPS if loops is None else loops
    wires = [wire for loop in loops.values() for wire in loop.wires]
    saved = [f"v({node})" for wire in wires for node in (wire.returned, wire.forward)]
    saved += [f"i(vbreak{wire.breaker})" for wire in wires]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}"]
    for number, loop in loops.items():
        for injection in INJECTIONS:
            source = "vbreak" if injection == "voltage" else "ibreak"
            lines.append(f"* {loop.label}, {injection} injection")
            lines += [f"alter {source}{wire.breaker} acmag = {wire.sign}" for wire in loop.wires]
            lines.append(f"ac {sweep}")
            if injection == "voltage":
                lines.append(f"let returned = {_signed((wire.sign, f'v({wire.returned})') for wire in loop.wires)}")
                lines.append(f"let forward = {_signed((wire.sign, f'v({wire.forward})') for wire in loop.wires)}")
            else:
                # The series source's current flows from the forward side to the return side.
                lines.append(f"let returned = {_signed((-wire.sign, f'i(vbreak{wire.breaker})') for wire in loop.wires)}")
                lines.append(f"let forward = returned + {len(loop.wires)}")
            lines += ["let returned_real = real(returned)", "let returned_imag = imag(returned)",
                      "let forward_real = real(forward)", "let forward_imag = imag(forward)",
                      f"wrdata loop_{number}_{injection} returned_real returned_imag forward_real forward_imag"]
            lines += [f"alter {source}{wire.breaker} acmag = 0" for wire in loop.wires]
    return lines + ["rusage all", ".endc"]


def return_ratio(stem):
    """Frequency and return ratio of one loop from its voltage and current injection records."""
    records = [_record(f"{stem}_{injection}") for injection in INJECTIONS]
    frequency = _column(records[0], "frequency")
    if not np.array_equal(frequency, _column(records[1], "frequency")):
        raise MeasureError(f"{stem}: the voltage and current injections ran at different frequencies")
    sides = [_column(record, f"{side}_real") + 1j * _column(record, f"{side}_imag")
             for record in records for side in ("returned", "forward")]
    return frequency, measure.double_injection(*sides)


def worst_margins(margins):
    """Least margin of each figure, from (figures, margin) pairs."""
    worst = {}
    for figures, margin in margins:
        for figure in figures:
            worst[figure] = min(margin, worst.get(figure, math.inf))
    return worst


def _margin(stem, label):
    frequency, ratio = return_ratio(stem)
    margin, unity = measure.phase_margin(frequency, ratio)
    print(f"{label}: {margin:.1f} deg at {unity / 1e6:.3f} MHz, {20 * np.log10(abs(ratio[0])):.1f} dB at {frequency[0]:g} Hz",
          file=sys.stderr)
    return margin


def loop(arguments):
    margins = [(loop.figures, _margin(f"loop_{number}", loop.label)) for number, loop in LOOPS.items()]
    for figure, margin in worst_margins(margins).items():
        _print(figure, margin)


# the I/V amplifier's own loop bench, one copy of the amplifier pair for each loop
BLOCK_LOOPS = {"dm": ("pm_dm_deg", "differential"), "cmfb": ("pm_cmfb_deg", "output common mode"),
               "icm": ("pm_icm_deg", "input common mode")}


def iv_loop(arguments):
    for stem, (figure, label) in BLOCK_LOOPS.items():
        _print(figure, _margin(f"iv_loop_{stem}", label))


COMMANDS = {"channel": channel, "surface": surface, "offset": offset, "startup": startup, "shaper": shaper, "loop": loop, "iv_loop": iv_loop}


def run_command(commands, program, argv):
    """Run the named command of a table; a measurement error exits 1, a usage error 2."""
    if not argv or argv[0] not in commands:
        print(f"usage: python3 -m {program} {{{'|'.join(commands)}}} [arguments]", file=sys.stderr)
        return 2
    try:
        commands[argv[0]](argv[1:])
    except MeasureError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    return run_command(COMMANDS, "luzquad.post", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
