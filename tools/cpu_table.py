# CPU table of a sign-off run

"""Reads the ngspice logs of a signoff run folder (build/signoff/NAME) and prints, for every bench
and corner group, the runs it holds with their CPU seconds, accepted time points and Newton
iterations. The benches end their control blocks with `rusage all`, so each log carries its own
counts. CPU is the process's own time from a log of /usr/bin/time lines where one is given
(--times), else ngspice's elapsed time, which equals it while no more runs share the machine than
it has cores."""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

COUNTS = {"elapsed": r"Total elapsed time \(seconds\) = (\S+)",
          "points": r"Accepted timepoints = (\S+)",
          "iterations": r"Total iterations = (\S+)",
          "load": r"Transient load time = (\S+)"}
SAMPLE = re.compile(r"^(.+)_sample_(\d+)$")
SUPPLY_RAMP = 10e-6


class TableError(Exception):
    pass


def run_kind(log_name, bench):
    """What one ngspice log of a bench folder was."""
    stem = log_name[:-len(".log")]
    strict = stem.endswith("_strict")
    stem = stem.removesuffix("_strict")
    if stem == "trim":
        kind = "tester pass"
    elif stem in (bench, "deck", "bench"):
        kind = "evaluation"
    else:
        kind = stem.replace("_", " ")
    return kind + (", strict rerun" if strict else "")


def counts(text, path):
    """The last rusage block of a log."""
    found = {}
    for name, pattern in COUNTS.items():
        values = re.findall(pattern, text)
        if not values:
            raise TableError(f"{path}: no '{pattern.split(' =')[0]}' line; does the deck end with rusage all?")
        found[name] = float(values[-1])
    return found


def ramp_points(folder, stem):
    """Accepted time points inside the supply ramp, from the run's own record, where it has one."""
    for record in sorted(folder.glob(f"{stem}*.dat")):
        times = []
        with open(record) as lines:
            next(lines, None)
            for line in lines:
                words = line.split()
                if words:
                    times.append(float(words[0]))
        return sum(1 for time in times if time < SUPPLY_RAMP)
    return None


def process_times(path):
    """{(folder, deck): user + system seconds} from lines 'USER SYSTEM WALL|FOLDER|COMMAND'."""
    found = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        parts = line.split("|")
        if len(parts) != 3:
            if line.startswith("Command exited with non-zero status"):
                continue
            raise TableError(f"{path}:{number}: unexpected line {line!r}")
        user, system, _ = parts[0].split()
        deck = parts[2].split()[-1]
        found[(str(Path(parts[1]).resolve()), deck)] = float(user) + float(system)
    return found


def collect(root, times):
    rows = defaultdict(lambda: defaultdict(lambda: defaultdict(float)))
    logs = sorted(Path(root).glob("**/*.log"))
    for log in logs:
        # only the logs of ngspice decks
        if not log.with_suffix(".sp").exists():
            continue
        text = log.read_text(errors="replace")
        folder = log.parent
        bench = folder.parent.name
        group = folder.name
        match = SAMPLE.match(group)
        if match:
            group = f"{match[1]} samples"
        section = folder.parent.parent.name
        if section != "spec":
            bench = f"{section}/{bench}"
        kind = run_kind(log.name, folder.parent.name)
        found = counts(text, log)
        cpu = found["elapsed"]
        if times is not None:
            key = (str(folder.resolve()), log.with_suffix(".sp").name)
            if key not in times:
                raise TableError(f"no process time for {log}")
            cpu = times[key]
        cell = rows[(bench, group)][kind]
        cell["runs"] += 1
        cell["cpu"] += cpu
        cell["points"] += found["points"]
        cell["iterations"] += found["iterations"]
        ramp = ramp_points(folder, log.stem)
        if ramp is not None:
            cell["ramp"] += ramp
            cell["with_ramp"] += 1
    if not rows:
        raise TableError(f"{root}: no ngspice logs")
    return rows


def table(rows):
    lines = ["| bench | corner | run | runs | CPU s | core-min | points a run | in supply ramp | iterations a run |",
             "|---|---|---|---|---|---|---|---|---|"]
    total = 0.0
    for (bench, group), kinds in sorted(rows.items()):
        for kind, cell in sorted(kinds.items()):
            runs = cell["runs"]
            ramp = f"{cell['ramp'] / cell['with_ramp']:.0f}" if cell["with_ramp"] else "-"
            lines.append(f"| {bench} | {group} | {kind} | {runs:.0f} | {cell['cpu']:.0f} | {cell['cpu'] / 60:.1f} | "
                         f"{cell['points'] / runs:.0f} | {ramp} | {cell['iterations'] / runs:.0f} |")
            total += cell["cpu"]
    lines.append(f"| all | | | | {total:.0f} | {total / 60:.1f} | | | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU table of a signoff run folder")
    parser.add_argument("folder", help="a signoff run folder, for example build/signoff/luzquad")
    parser.add_argument("--times", help="log of /usr/bin/time lines 'USER SYSTEM WALL|FOLDER|COMMAND' for each ngspice run")
    arguments = parser.parse_args(argv)
    try:
        times = process_times(arguments.times) if arguments.times else None
        print(table(collect(arguments.folder, times)))
    except (TableError, OSError, ValueError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
