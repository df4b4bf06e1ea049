# Command benches: those taken after trim, the offset bench, and the loop bench

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import measure, post, trim
from .measure import MeasureError

ROOT = Path.cwd()
BENCHES = ROOT / "benches"
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the tester's conditions
TRIM_TEMP = 27
TRIM_VDD = 3.3
TRIM_VDD_CORE = 1.2

# tester grid, as benches/quadrature.spice steps it
POINTS = 16
HOLD = 40e-6
START = 100e-6

# Benches taken after trim whose run at the corner is on the tester's fixture (the core alone, its
# codes and chop state from sources; the offset and agreement benches use it too). They start from the
# core's operating point, or where ngspice's search for it fails from a 10 us supply ramp; their first
# stair starts at 100 us either way.
TESTER_FIXTURE = {"quadrature", "surface"}
FROM_RAMP = (".param supply_rise=10u",)

# records of the tester's passes of a run, by what they depend on; make test and make clean empty it
TESTER_PASSES = ROOT / "build" / "tester_passes"

# Whole-chip runs at the corner load their codes through the trim register, and the tester's pass
# runs at the mid codes that the register resets to; decks on the tester's fixture take the codes
# from sources and leave this parameter unused.
LOAD = ".param trim_load=1"


# The stair decks loosen the step control with lines of these kinds, each on a line of its own: any
# .options line (the configuration's own come with the header), a `set xtrtol`, and .param lines
# that set only the fixture's ramp clock. A stopped run goes again without all of them.
OPTIONS = re.compile(r"^\.options?\b", re.I)
XTRTOL = re.compile(r"^set\s+xtrtol\s*=", re.I)
PARAMETER = re.compile(r"^\.param\s+(.*)$", re.I)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(?:\{[^}]*\}|\S+)")
LOOSENED_PARAMETERS = {"clock_spacing"}
TIMESTEP = re.compile(r"Timestep too small")
# what a stair deck prints when ngspice has ended its transient short of the stop time
ENDED_EARLY = re.compile(r"the transient ended at \S+ s, before its stop time")

INCLUDE = re.compile(r"^\s*\.include\s+\"?([^\"\s]+)\"?\s*$", re.I)
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|^Undefined parameter|Unable to open input file", re.M)


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set: run this as a signoff command bench")
    return value


def _flatten(path, seen=(), origins=None):
    """Deck text with every project .include inlined and $ROOT filled in, as signoff does for a
    plain deck. The kit's .lib lines are left as they are. With origins, the file of each line is
    appended to it."""
    path = Path(path).resolve()
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    out = []
    for line in lines:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            out += _flatten(path.parent / match.group(1), seen + (path,), origins)
        else:
            out.append(line.replace("$ROOT", str(ROOT)))
            if origins is not None:
                origins.append(path)
    return out


def _header(tester):
    """The corner's header, or for the tester's pass the same process at 27 C and 3.3 V."""
    lines = Path(_environment("SIGNOFF_HEADER")).read_text().splitlines()
    if not tester:
        return lines
    replaced = {".temp": f".temp {TRIM_TEMP}", ".param vdd=": f".param vdd={TRIM_VDD}",
                ".param vdd_core=": f".param vdd_core={TRIM_VDD_CORE}"}
    found = set()
    for number, line in enumerate(lines):
        for start, text in replaced.items():
            if line.lower().startswith(start):
                lines[number] = text
                found.add(start)
    missing = set(replaced) - found
    if missing:
        raise MeasureError(f"the header sets no {', '.join(sorted(missing))}")
    return lines


def _codes(codes):
    return [f".param {name.lower()}_code={value}" for name, value in codes.items()]


def loosenings(lines, own=None):
    """Numbers of the lines in a deck body that loosen its step control. With own, only the lines
    it marks count, so that the fixture's defaults stay."""
    found = []
    for number, line in enumerate(lines):
        if own is not None and not own[number]:
            continue
        text = line.strip()
        parameter = PARAMETER.match(text)
        if parameter:
            names = {name.lower() for name in ASSIGNMENT.findall(parameter.group(1))}
            loose = names & LOOSENED_PARAMETERS
            if loose and loose != names:
                raise MeasureError(f"'{text}' sets {', '.join(sorted(loose))} beside other parameters; "
                                   "a loosening needs a line of its own")
            if loose:
                found.append(number)
        elif OPTIONS.match(text) or XTRTOL.match(text):
            found.append(number)
    return found


def strict(lines, own=None):
    """The deck body with every loosening left out, and the lines left out."""
    loose = set(loosenings(lines, own))
    kept = [f"* {line.strip()} left out for this run" if number in loose else line
            for number, line in enumerate(lines)]
    return kept, [lines[number].strip() for number in sorted(loose)]


# reruns without the loosenings in this process, for the bench's own figure
reruns = 0


class SearchFailed(MeasureError):
    """ngspice printed the line that a run was told to stop at."""


def _run(path, log_path, stop_at):
    """ngspice on one deck; with stop_at, the run is ended as soon as its log shows that line."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log, stderr=subprocess.STDOUT)
        while True:
            try:
                return process.wait(timeout=1)
            except subprocess.TimeoutExpired:
                pass
            if stop_at and stop_at.search(log_path.read_text(errors="replace")):
                process.kill()
                process.wait()
                raise SearchFailed(f"{path.stem}: stopped at '{stop_at.pattern}', see {log_path.name}")


def simulate(bench, name, codes, tester, extra=(), stop_at=None):
    """Run one bench deck with the given codes and extra lines, at the corner or at the tester's
    conditions, in SIGNOFF_DIR; a failed run raises, as does a log line that matches stop_at.
    A deck that loosens its step control and stops on 'timestep too small' runs once more without
    any of its loosenings, and says so."""
    global reruns
    folder = Path(_environment("SIGNOFF_DIR"))
    deck = (BENCHES / f"{bench}.spice").resolve()
    origins = []
    body = _flatten(deck, origins=origins)
    title, body = body[0], body[1:]
    end = max((number for number, line in enumerate(body) if line.strip().lower() == ".end"), default=None)
    if end is None:
        raise MeasureError(f"benches/{bench}.spice has no .end")
    # only the bench's own lines loosen; the fixture's hold its defaults
    strict_body, loosened = strict(body[:end], [origin == deck for origin in origins[1:end + 1]])

    # codes last, so that they replace the defaults of codes.spice
    pdk = _environment("PDK_ROOT")
    where = "at 27 C and 3.3 V" if tester else "at the corner"

    def attempt(lines, log_name):
        deck = [f"{title} ({'tester pass at 27 C and 3.3 V' if tester else 'at the corner'})",
                *_header(tester), f'.include "{_environment("SIGNOFF_NETLIST")}"', f'.include "{pdk}/{STANDARD_CELLS}"',
                *lines, *_codes(codes), *([] if tester else [LOAD]), *extra, ".end"]
        path = folder / f"{log_name}.sp"
        path.write_text("\n".join(deck) + "\n")
        print(f"{log_name}: simulating benches/{bench}.spice {where}", file=sys.stderr)
        status = _run(path, folder / f"{log_name}.log", stop_at)
        text = (folder / f"{log_name}.log").read_text(errors="replace")
        failure = FAILURE.search(text)
        if status or failure:
            ended = ENDED_EARLY.search(text)
            return ended.group(0) if ended else failure.group(0).strip() if failure else f"exit status {status}"
        return None

    reason = attempt(body[:end], name)
    if reason and loosened and (TIMESTEP.search(reason) or ENDED_EARLY.search(reason)):
        # The start-up of the V/I's Vbe/R loop stops in some mismatch draws with the loosened step
        # control and completes with the configured one (note on the start of that loop), and a
        # loosened tester run can end short of its stop time.
        print(f"{name}: stopped on '{reason}'; run again without the deck's loosenings: {'; '.join(loosened)}",
              file=sys.stderr)
        reruns += 1
        reason = attempt(strict_body, f"{name}_strict")
        name = f"{name}_strict"
    if reason:
        raise MeasureError(f"{name}: ngspice failed ({reason}), see {name}.log")


def from_operating_point(bench, name, codes, tester, extra=()):
    """Run a tester-fixture deck from the core's operating point at full supply; where ngspice's own
    search for that point fails, run it again from the supply ramp, with its first stair later."""
    try:
        simulate(bench, name, codes, tester, extra=extra, stop_at=SEARCH_FAILED)
        return
    except SearchFailed as error:
        print(f"{name}: {error}; the run starts again from the supply ramp", file=sys.stderr)
    simulate(bench, f"{name}_ramp", codes, tester, extra=(*extra, *FROM_RAMP))


def tester_points(name, levels=1):
    """Rows of the tester points in a quadrature record: 32 at plus full scale, as the deck steps
    them, or 64 at plus and minus full scale with two levels."""
    folder = Path(_environment("SIGNOFF_DIR"))
    record = measure.read_wrdata(str(folder / "quadrature.dat"))
    os.replace(folder / "quadrature.dat", folder / f"{name}.dat")
    return post.stair_points(record, POINTS, levels, post.FULL_SCALE, -2 * post.FULL_SCALE, HOLD, START)


def _tester_pass_key(codes):
    """What a tester's pass depends on: the tester's header (process, models, seed), the netlist, the
    deck with its includes, the codes and this module's way of running it."""
    digest = hashlib.sha256()
    netlist = Path(_environment("SIGNOFF_NETLIST"))
    try:
        netlist_lines = netlist.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error.strerror}") from None
    # signoff heads each bench's copy of the netlist with a comment that names the bench
    netlist_lines = [line for line in netlist_lines if not line.lstrip().startswith("*")]
    for part in (*_header(True), *netlist_lines, *_flatten(BENCHES / "quadrature.spice"), *_codes(codes),
                 *FROM_RAMP, Path(__file__).read_text()):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()[:24]


def tester_pass(codes):
    """The tester's pass at the given codes, run in SIGNOFF_DIR, or where a bench of the same run has
    already run it on the same netlist, process and sample, its record taken from there. The
    channel, shaper, surface, model and agreement benches each begin with the same pass as the
    quadrature bench at their corner; the first to start runs it and the others wait for it."""
    folder = Path(_environment("SIGNOFF_DIR"))
    TESTER_PASSES.mkdir(parents=True, exist_ok=True)
    key = _tester_pass_key(codes)
    stored = TESTER_PASSES / f"{key}.dat"
    with open(TESTER_PASSES / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.exists():
            origin = (TESTER_PASSES / f"{key}.from").read_text().strip()
            shutil.copyfile(stored, folder / "quadrature.dat")
            print(f"trim: the tester's pass of this netlist, process and sample ran in {origin}; its record is "
                  "taken from there", file=sys.stderr)
            return
        from_operating_point("quadrature", "trim", codes, tester=True)
        shutil.copyfile(folder / "quadrature.dat", TESTER_PASSES / f"{key}.part")
        (TESTER_PASSES / f"{key}.from").write_text(f"{folder}\n")
        os.replace(TESTER_PASSES / f"{key}.part", stored)


def run_trim():
    """Tester's pass at mid codes, and the codes it chooses."""
    mid = {name: code.mid for name, code in trim.CODES.items()}
    tester_pass(mid)
    points = tester_points("trim")
    # A part that can't be trimmed is measured at the ends of its codes, so that its rows fail
    # with a figure instead of giving none.
    try:
        result = trim.codes_from_points(points, mid, clamp=True)
    except trim.TrimError as error:
        raise MeasureError(f"trim: {error}") from None
    for reason in result.clamped:
        print(f"trim: the part can't be trimmed: {reason}", file=sys.stderr)
    for name, code in result.codes.items():
        post._print(f"{name.lower()}_code", code)
    post._print("codes_clamped", len(result.clamped))
    return result


def quadrature():
    result = run_trim()
    from_operating_point("quadrature", "quadrature", result.codes, tester=False)
    points = tester_points("quadrature")
    sine, cosine, sine_phase, _, skew, ratio = trim.plus_shape_figures(points)

    # untrimmed figures from the tester's pass at mid codes
    post._print("untrimmed_deg", abs(result.skew_deg))
    post._print("untrimmed_sine_phase_deg", result.sine_phase_deg)
    post._print("untrimmed_ratio_qi", result.ratio)
    post._print("span_error_pct", result.span_error_pct)

    # trimmed figures at the corner
    post._print("error_deg", abs(skew))
    post._print("skew_deg", skew)
    post._print("sine_phase_deg", sine_phase)
    post._print("ratio_qi", ratio)
    post._print("trimmed_skew_27c_deg", result.residual_skew_deg)
    post._print("drift_deg", skew - result.residual_skew_deg)
    post._print("pins_error_pct", post.pins_error(sine, cosine))
    # harmonics 2 to 7, all that 16 points hold
    post._print("thd_sin_dc_pct", measure.thd_percent(sine, highest=7))
    post._print("thd_cos_dc_pct", measure.thd_percent(cosine, highest=7))
    post._print("strict_reruns", reruns)


def after_trim(bench, arguments):
    def run():
        result = run_trim()
        if bench in TESTER_FIXTURE:
            from_operating_point(bench, bench, result.codes, tester=False)
        else:
            simulate(bench, bench, result.codes, tester=False)
        post.COMMANDS[bench](arguments)
        post._print("strict_reruns", reruns)
    return run


IC_LINE = re.compile(r"^\.ic\s+(v\([^)\s]+\))\s*=\s*(\S+)\s*$", re.I)


def nodesets(path):
    """The .ic lines that ngspice's wrnodev writes, as .nodeset lines."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    out = []
    for line in lines:
        if not line.strip() or line.startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path}: unexpected line {line!r}")
        out.append(f".nodeset {match.group(1)}={match.group(2)}")
    if not out:
        raise MeasureError(f"{path} holds no node voltages")
    return out


# ngspice's operating-point search past its first fallback: at tt and fast_hot dynamic gmin
# stepping completes; at slow_cold it fails, and true gmin stepping, source stepping and the
# transient fallback failed after it too. There the run now ends 32 s after its start, against
# 46 s at the transient fallback (two runs at once).
# Not anchored at the line's start: the kit's models print their own warnings on the same stream,
# and one of them can run into ngspice's line ("OSDIWarning: Dynamic gmin stepping failed").
SEARCH_FAILED = re.compile(r"Warning: Dynamic gmin stepping failed")


def loop(arguments):
    """Loop margins at mid codes. The loop deck first runs with ngspice's own operating-point
    search; where that search fails, it runs again from the node voltages at the end of a start-up
    from the supply ramp, given as nodesets."""
    folder = Path(_environment("SIGNOFF_DIR"))
    control = post.loop_control()
    try:
        simulate("loop", "loop", {}, tester=False, extra=control, stop_at=SEARCH_FAILED)
        return post.loop(arguments)
    except SearchFailed as error:
        print(f"loop: {error}; the search starts again from the start-up", file=sys.stderr)
    simulate("loop_start", "loop_start", {}, tester=False)
    simulate("loop", "loop_from_start", {}, tester=False, extra=nodesets(folder / "loop_start.ic") + control)
    post.loop(arguments)


def offset(arguments):
    """Offset at the mid codes, running from the core's operating point."""
    from_operating_point("offset", "offset", {}, tester=False)
    post.offset(arguments)


BENCH_RUNS = {"loop": loop,
              "offset": offset,
              "quadrature": lambda arguments: quadrature(),
              "channel": lambda arguments: after_trim("channel", arguments)(),
              "shaper": lambda arguments: after_trim("shaper", arguments)(),
              "surface": lambda arguments: after_trim("surface", arguments)()}


def main(argv=None):
    return post.run_command(BENCH_RUNS, "luzquad.trimmed", sys.argv[1:] if argv is None else argv)


if __name__ == "__main__":
    sys.exit(main())
