# Netlist comparison against a reference

import argparse
import sys
from collections import Counter
from pathlib import Path

SHOWN = 10


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, tokens, line_number):
        self.name = name
        self.positional = tuple(token.lower() for token in tokens if "=" not in token)
        self.parameters = tuple(self._parameter(token, line_number) for token in tokens if "=" in token)
        self.line_number = line_number

    @staticmethod
    def _parameter(token, line_number):
        key, _, value = token.partition("=")
        if not key or not value:
            raise NetlistError(f"line {line_number}: parameter '{token}' has no key or no value")
        return key.lower(), value.lower()

    @property
    def body(self):
        return self.positional + tuple(f"{key}={value}" for key, value in self.parameters)

    def __str__(self):
        return " ".join((self.name,) + self.body)


class Netlist:
    def __init__(self, cell, ports, devices, cards):
        self.cell = cell
        self.ports = ports
        self.devices = devices
        self.cards = cards


def parse(text, source="netlist"):
    """Subcircuit name, ports, device lines and other dot cards of one xschem netlist."""
    header, devices, cards = None, [], []
    previous = None
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            previous = None
            continue
        if not line.isprintable():
            raise NetlistError(f"{source}: line {number} holds unprintable characters")

        # subcircuit header, written as a comment by xschem, and its continuation
        lowered = line.lower()
        if lowered.startswith(("**.subckt", ".subckt")):
            if header is not None:
                raise NetlistError(f"{source}: line {number}: a second .subckt line")
            header = line.lstrip("*").split()[1:]
            previous = "header"
            continue
        if line.startswith("*+") and previous == "header":
            header += line[2:].split()
            continue
        if line.startswith("*"):
            previous = None
            continue

        # continuation of a device line
        if line.startswith("+"):
            if not isinstance(previous, list):
                raise NetlistError(f"{source}: line {number}: continuation without a device line")
            previous += line[1:].split()
            continue

        if line.startswith("."):
            if lowered.split()[0] not in (".end", ".ends"):
                cards.append(lowered)
            previous = None
            continue
        if not line[0].isalpha():
            raise NetlistError(f"{source}: line {number}: '{line[:40]}' is neither a device nor a card")
        previous = line.split()
        devices.append((number, previous))

    if not header:
        raise NetlistError(f"{source}: no .subckt line")
    parsed = []
    for number, tokens in devices:
        if len(tokens) < 3:
            raise NetlistError(f"{source}: line {number}: device '{' '.join(tokens)}' has fewer than two nodes")
        try:
            parsed.append(Device(tokens[0], tokens[1:], number))
        except NetlistError as error:
            raise NetlistError(f"{source}: {error}") from None
    if not parsed:
        raise NetlistError(f"{source}: no device lines")
    names = Counter(device.name.lower() for device in parsed)
    twice = sorted(name for name, count in names.items() if count > 1)
    if twice:
        raise NetlistError(f"{source}: instance {twice[0]} appears more than once")
    return Netlist(header[0], [port.lower() for port in header[1:]], parsed, cards)


def read(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise NetlistError(f"{path}: not a text file") from None
    return parse(text, str(path))


def compare_header(reference, drawn):
    problems = []
    if reference.cell.lower() != drawn.cell.lower():
        problems.append(f"subcircuit {drawn.cell}, reference {reference.cell}")
    if reference.ports != drawn.ports:
        problems.append(f"ports {' '.join(drawn.ports)}, reference {' '.join(reference.ports)}")
    if reference.cards != drawn.cards:
        problems.append(f"dot cards {drawn.cards}, reference {reference.cards}")
    return problems


def missing_and_extra(reference, drawn):
    """Device bodies in one netlist and not in the other, with their counts."""
    wanted = Counter(device.body for device in reference.devices)
    found = Counter(device.body for device in drawn.devices)
    missing = wanted - found
    extra = found - wanted
    problems = []
    for body, count in list(missing.items())[:SHOWN]:
        problems.append(f"missing {count} x {' '.join(body)}")
    for body, count in list(extra.items())[:SHOWN]:
        problems.append(f"extra {count} x {' '.join(body)}")
    return problems


def compare_ordered(reference, drawn, allow_renames):
    """Problems and renames of a netlist that must match line by line. ngspice draws mismatch in
    netlist order, so a device moved by one line changes every later sample."""
    problems = compare_header(reference, drawn)
    renames = []
    if len(reference.devices) != len(drawn.devices):
        problems.append(f"{len(drawn.devices)} devices, reference {len(reference.devices)}")
        return problems + missing_and_extra(reference, drawn), renames

    for index, (want, got) in enumerate(zip(reference.devices, drawn.devices)):
        if want.body != got.body:
            problems.append(f"device {index + 1} ({got.name}, line {got.line_number}): "
                            f"'{' '.join(got.body)}', reference {want.name} '{' '.join(want.body)}'")
        elif want.name.lower() != got.name.lower():
            renames.append((want.name, got.name))
    if renames and not allow_renames:
        problems += [f"{old} renamed {new}" for old, new in renames[:SHOWN]]
        if len(renames) > SHOWN:
            problems.append(f"and {len(renames) - SHOWN} more renamed")
    return problems[:3 * SHOWN], renames


def compare_any_order(reference, drawn):
    """Problems of a netlist that must hold the same devices in any order."""
    problems = compare_header(reference, drawn)
    if len(reference.devices) != len(drawn.devices):
        problems.append(f"{len(drawn.devices)} devices, reference {len(reference.devices)}")
    return problems + missing_and_extra(reference, drawn)


def compare_cell(cell, reference_dir, netlist_dir, any_order, allow_renames):
    """One report line and the problems of one cell."""
    reference = read(Path(reference_dir) / f"{cell}.spice")
    drawn = read(Path(netlist_dir) / f"{cell}.spice")
    count = len(reference.devices)
    if any_order:
        problems = compare_any_order(reference, drawn)
        in_place = sum(want.body == got.body for want, got in zip(reference.devices, drawn.devices))
        verdict = f"same multiset of {count} devices, {in_place} in their reference place"
        return verdict, problems

    problems, renames = compare_ordered(reference, drawn, allow_renames)
    verdict = f"identical in order, {count} devices"
    if renames:
        verdict += f", {len(renames)} renamed ({renames[0][0]} as {renames[0][1]} to {renames[-1][0]} as {renames[-1][1]})"
    return verdict, problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare leaf-cell netlists with a reference set")
    parser.add_argument("--reference", required=True, help="folder of reference netlists, CELL.spice")
    parser.add_argument("--netlists", required=True, help="folder of netlists to check, CELL.spice")
    parser.add_argument("--any-order", action="append", default=[], metavar="CELL",
                        help="cell that needs only the same multiset of devices")
    parser.add_argument("--allow-renames", action="append", default=[], metavar="CELL",
                        help="cell whose instances may be renamed; the renames are listed")
    parser.add_argument("cells", nargs="*", help="cells to compare (default: every reference netlist)")
    arguments = parser.parse_args(argv)

    reference_dir = Path(arguments.reference)
    if not reference_dir.is_dir():
        print(f"compare_netlists: no reference folder {reference_dir}", file=sys.stderr)
        return 2
    cells = arguments.cells or sorted(path.stem for path in reference_dir.glob("*.spice"))
    if not cells:
        print(f"compare_netlists: no netlists in {reference_dir}", file=sys.stderr)
        return 2

    # compare each cell, reading every one before the verdict
    failed = 0
    for cell in cells:
        try:
            verdict, problems = compare_cell(cell, reference_dir, arguments.netlists,
                                             cell in arguments.any_order, cell in arguments.allow_renames)
        except NetlistError as error:
            print(f"{cell}: ERROR {error}", flush=True)
            failed += 1
            continue
        if problems:
            print(f"{cell}: DIFFERENT", flush=True)
            for problem in problems:
                print(f"    {problem}")
            failed += 1
        else:
            print(f"{cell}: {verdict}", flush=True)

    print(f"{len(cells) - failed} of {len(cells)} cells match the reference")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
