# Trim register frames and tester sequences

import argparse
import math
import sys

# Codes in the order the register shifts them, most significant bit first
FIELDS = (("INDEX", 5), ("PHASE", 6), ("QUAD", 5), ("QGAIN", 5))
FRAME_BITS = sum(width for _, width in FIELDS)
MID_CODES = {"INDEX": 16, "PHASE": 32, "QUAD": 16, "QGAIN": 16}

# The register is timed for a trim clock of 10 MHz at most
SHORTEST_PERIOD = 100e-9

NODES = ("trim_sck", "trim_sdi", "trim_ld")


class RegisterError(ValueError):
    """Codes, frames or timing that the trim register can't take."""


def check_codes(codes):
    """The four codes as integers by upper-case name, each inside its range."""
    named = {}
    for name, value in dict(codes).items():
        key = str(name).upper()
        if key in named:
            raise RegisterError(f"code {key} given twice")
        named[key] = value
    widths = dict(FIELDS)
    unknown = sorted(set(named) - set(widths))
    if unknown:
        raise RegisterError(f"unknown code {', '.join(unknown)} (the register holds {', '.join(widths)})")
    missing = [name for name in widths if name not in named]
    if missing:
        raise RegisterError(f"code {', '.join(missing)} missing")
    checked = {}
    for name, width in FIELDS:
        value = named[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise RegisterError(f"code {name} is {value!r}, not a whole number")
        try:
            number = float(value)
        except ValueError:
            raise RegisterError(f"code {name} is {value!r}, not a whole number") from None
        if not math.isfinite(number) or number != int(number):
            raise RegisterError(f"code {name} is {value!r}, not a whole number")
        number = int(number)
        if not 0 <= number < 1 << width:
            raise RegisterError(f"code {name} = {number} is outside 0 to {(1 << width) - 1}")
        checked[name] = number
    return checked


def frame(codes):
    """The 21 bits of a frame in the order they enter TRIM_SDI."""
    checked = check_codes(codes)
    bits = []
    for name, width in FIELDS:
        bits += [(checked[name] >> position) & 1 for position in reversed(range(width))]
    return bits


def parse_frame(bits):
    """The four codes from a read-back frame, bits in the order TRIM_SDO gave them."""
    if isinstance(bits, str):
        bits = [character for character in bits if not character.isspace()]
    bits = list(bits)
    if len(bits) != FRAME_BITS:
        raise RegisterError(f"a frame has {FRAME_BITS} bits, this one {len(bits)}")
    values = []
    for position, bit in enumerate(bits):
        if isinstance(bit, bool) or str(bit) not in ("0", "1"):
            raise RegisterError(f"bit {position} of the frame is {bit!r}, not 0 or 1")
        values.append(int(bit))
    codes = {}
    position = 0
    for name, width in FIELDS:
        code = 0
        for bit in values[position:position + width]:
            code = 2 * code + bit
        codes[name] = code
        position += width
    return codes


def read_levels(voltages, level):
    """Bits from sampled TRIM_SDO voltages; a sample between 30 and 70 % of the level is refused."""
    if not level > 0:
        raise RegisterError(f"logic level {level!r} is not positive")
    bits = []
    for position, voltage in enumerate(voltages):
        fraction = float(voltage) / level
        if not math.isfinite(fraction) or 0.3 <= fraction <= 0.7:
            raise RegisterError(f"sample {position} of TRIM_SDO is {voltage!r} V, neither low nor high at {level} V logic")
        bits.append(1 if fraction > 0.5 else 0)
    return bits


# Bit periods of each operation, as (TRIM_SDI, TRIM_LD)
def write_slots(codes):
    """Shift a frame in, then load it into the held codes."""
    return [(bit, 0) for bit in frame(codes)] + [(1, 1)]


def read_slots():
    """Capture the held codes, then shift them out."""
    return [(0, 1)] + [(0, 0)] * (FRAME_BITS - 1)


def read_times(start, period):
    """Times to sample TRIM_SDO for each bit of a read that starts at start, at the end of each bit period."""
    return [start + (position + 1) * period for position in range(FRAME_BITS)]


def _check_timing(start, period, edge, level):
    for name, value in (("start", start), ("period", period), ("edge", edge), ("level", level)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise RegisterError(f"{name} {value!r} is not a finite number")
    if start < 0:
        raise RegisterError(f"start {start} s is before zero")
    if period < SHORTEST_PERIOD * (1 - 1e-9):
        raise RegisterError(f"bit period {period} s is shorter than {SHORTEST_PERIOD} s (TRIM_SCK at 10 MHz at most)")
    if not 0 < edge < period / 4:
        raise RegisterError(f"edge {edge} s must be positive and under a quarter of the bit period")
    if not level > 0:
        raise RegisterError(f"logic level {level} V is not positive")


def pwl_points(segments, period, edge, level):
    """PWL points of TRIM_SCK, TRIM_SDI and TRIM_LD for operations each given as (start, slots).

    In every bit period TRIM_SDI and TRIM_LD change at its start, and TRIM_SCK rises in its middle
    and falls at its end, so data has half a period of setup and of hold at the rising edge.
    """
    if not segments:
        raise RegisterError("no operation to write")
    changes = {}
    finish = None
    for start, slots in sorted(segments, key=lambda segment: segment[0]):
        _check_timing(start, period, edge, level)
        if finish is not None and start < finish - period * 1e-9:
            raise RegisterError(f"operation at {start} s starts before the one ahead ends at {finish} s")
        slots = list(slots)
        if not slots:
            raise RegisterError(f"operation at {start} s has no bit period")
        for number, (sdi, ld) in enumerate(slots):
            if sdi not in (0, 1) or ld not in (0, 1):
                raise RegisterError(f"bit period {number} of the operation at {start} s is {(sdi, ld)!r}")
            begin = start + number * period
            changes[(1, round(begin, 15))] = sdi
            changes[(2, round(begin, 15))] = ld
            changes[(0, round(begin + period / 2, 15))] = 1
            changes[(0, round(begin + period, 15))] = 0
        finish = start + len(slots) * period
        changes.setdefault((1, round(finish, 15)), 0)
        changes.setdefault((2, round(finish, 15)), 0)

    # Ramp each change over the edge time, from the level held before it
    points = [[(0.0, 0.0)] for _ in NODES]
    states = [0, 0, 0]
    for (signal, time), value in sorted(changes.items(), key=lambda item: (item[0][1], item[0][0])):
        if value == states[signal]:
            continue
        trace = points[signal]
        if time > trace[-1][0]:
            trace.append((time, states[signal] * level))
        trace.append((time + edge, value * level))
        states[signal] = value
    return points


def pwl_sources(segments, period, edge, level, nodes=NODES, prefix="v"):
    """ngspice voltage sources for TRIM_SCK, TRIM_SDI and TRIM_LD, ground referred."""
    if len(nodes) != len(NODES):
        raise RegisterError(f"three nodes needed (TRIM_SCK, TRIM_SDI, TRIM_LD), got {len(nodes)}")
    lines = ["* trim register sequence, written by luzquad.register"]
    for node, trace in zip(nodes, pwl_points(segments, period, edge, level)):
        pairs = [f"{time:.12g} {value:.6g}" for time, value in trace]
        lines.append(f"{prefix}{node} {node} 0 pwl(")
        for first in range(0, len(pairs), 6):
            lines.append("+ " + " ".join(pairs[first:first + 6]))
        lines.append("+ )")
    return "\n".join(lines) + "\n"


def load_sources(codes, start, period, edge, level, readback=False, nodes=NODES):
    """Sources that shift in and load four codes, and read them back if asked."""
    slots = write_slots(codes)
    if readback:
        slots += read_slots()
    return pwl_sources([(start, slots)], period, edge, level, nodes)


def _codes_argument(text):
    codes = {}
    for item in text.split(","):
        name, equals, value = item.partition("=")
        if not equals:
            raise argparse.ArgumentTypeError(f"'{item}' is not NAME=CODE")
        codes[name.strip()] = value.strip()
    try:
        return check_codes(codes)
    except RegisterError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luzquad.register", description="Trim register frames and PWL sources.")
    commands = parser.add_subparsers(dest="command", required=True)
    frame_command = commands.add_parser("frame", help="print the frame of four codes, first bit first")
    frame_command.add_argument("codes", type=_codes_argument, help="INDEX=16,PHASE=32,QUAD=16,QGAIN=16")
    parse_command = commands.add_parser("parse", help="print the codes of a read-back frame")
    parse_command.add_argument("bits", help="21 bits, first read first")
    pwl_command = commands.add_parser("pwl", help="write PWL sources that load the codes")
    pwl_command.add_argument("codes", type=_codes_argument, help="INDEX=16,PHASE=32,QUAD=16,QGAIN=16")
    pwl_command.add_argument("--start", type=float, required=True, help="start of the first bit period, s")
    pwl_command.add_argument("--period", type=float, required=True, help="bit period, s (100e-9 or more)")
    pwl_command.add_argument("--edge", type=float, required=True, help="rise and fall time, s")
    pwl_command.add_argument("--level", type=float, required=True, help="logic high level, V")
    pwl_command.add_argument("--readback", action="store_true", help="capture and shift the codes out after the load")
    pwl_command.add_argument("--output", help="file to write, default standard output")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "frame":
            print("".join(str(bit) for bit in frame(arguments.codes)))
        elif arguments.command == "parse":
            codes = parse_frame(arguments.bits)
            print(",".join(f"{name}={value}" for name, value in codes.items()))
        else:
            text = load_sources(arguments.codes, arguments.start, arguments.period, arguments.edge,
                                arguments.level, arguments.readback)
            if arguments.output:
                with open(arguments.output, "w", encoding="ascii") as output:
                    output.write(text)
                print(f"wrote {arguments.output}", file=sys.stderr)
            else:
                sys.stdout.write(text)
    except (RegisterError, OSError) as error:
        print(f"luzquad.register: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
