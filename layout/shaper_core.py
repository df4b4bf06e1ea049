#!/usr/bin/env python3
"""Shaper core layout"""

import argparse
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KLAYOUT_PATH = pathlib.Path(os.environ.get("KLAYOUT_PATH", f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"))
sys.path[:0] = [str(KLAYOUT_PATH / "python"), str(KLAYOUT_PATH / "python/pycell4klayout-api/source/python")]

try:
    import pya
except ImportError:
    sys.exit("this Python has no klayout module; run the script with $PYTHON_EXE")
try:
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)
except ImportError as error:
    sys.exit(f"the kit's PCell library is not under {KLAYOUT_PATH}/python: {error}")

LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

SHAPERS = {
    "S": {"bases": ["SNEAR", "ST1", "ST2", "ST3", "ST4", "SFAR"], "tails": ("TSA", "TSB"), "outputs": ("SP", "SN")},
    "C": {"bases": ["CNEAR", "CT1", "CT2", "CT3", "CT4", "CFAR"], "tails": ("TCA", "TCB"), "outputs": ("CP", "CN")},
}
POSITIONS = 6

# Rows from the bottom, one shaper each; S and C rows have the same centroid
ROW_SHAPERS = "SCCSSCCSSCCSSCCS"
# A row holds every group of its shaper twice, mirrored about the array's centre line
GROUPS = [(core, position) for position in range(POSITIONS) for core in "AB"]
# Each new row of a shaper turns its groups by this many column pairs
ROW_TURN = 5

# Device pitch: pSD rings abut in x; y leaves room for six base tracks under each row
PITCH_X = 6.7
PITCH_Y = 7.6

# Tracks in device coordinates: tails on Metal4, collector sums on Metal5, bases on Metal3
TAIL_Y = (-0.35, 0.35)
OUTPUT_Y = (1.75, 2.45)
BASE_Y = [-1.5 - 0.6 * position for position in range(POSITIONS)]
TRACK = 0.3
PAD = 0.4
VIA = 0.19
TRUNK_PITCH = 1.0

# npn13G2 terminals in the PCell; Nx = 1, because separate devices match better than a larger Nx
COLLECTOR_TOP = 1.25
BASE_BOTTOM = -1.26
EMITTER_M1 = (-0.35, -0.785, 0.35, 0.77)

# rppd unit of the schematic's ladder (w 2u, l 15.21u); turned R90 its bottom contact faces the array
UNIT = {"w": "2u", "l": "15.21u", "b": "0"}
UNIT_LENGTH = 15.21
UNIT_PITCH = 3.0
LADDER_UNITS = 10


def box(x1, y1, x2, y2):
    return pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}

    def pcell(self, name, parameters):
        cell = self.layout.create_cell(name, "SG13_dev", parameters)
        if cell is None:
            sys.exit(f"the kit's library has no PCell {name}")
        return cell

    def place(self, cell, x, y, rotation=0):
        trans = pya.DCplxTrans(1, rotation, False, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))

    def rect(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(box(x1, y1, x2, y2))

    def hline(self, layer, x1, x2, y, width=TRACK):
        self.rect(layer, x1, y - width / 2, x2, y + width / 2)

    def vline(self, layer, x, y1, y2, width=TRACK):
        self.rect(layer, x - width / 2, y1, x + width / 2, y2)

    def stack(self, x, y, low, high):
        """Square pads on every metal from low to high, a via between each pair."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.rect(metal, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        for via in VIAS[first:last]:
            self.rect(via, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.top.shapes(self.layout.layer(number, 25)).insert(pya.DText(text, x, y))

    def tap(self, x1, y1, x2, y2):
        """Substrate tie: Activ in pSD, one row of contacts, Metal1 over them."""
        self.rect("Activ", x1, y1, x2, y2)
        self.rect("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        horizontal = x2 - x1 > y2 - y1
        length = (x2 - x1) if horizontal else (y2 - y1)
        count = int((length - 0.34) // 0.5) + 1
        start = (length - 0.5 * (count - 1)) / 2
        for k in range(count):
            along = start + 0.5 * k
            cx, cy = (x1 + along, (y1 + y2) / 2) if horizontal else ((x1 + x2) / 2, y1 + along)
            self.rect("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
        self.rect("Metal1", x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))


def placement(row_shapers, groups):
    """{(column, row): (shaper, core, position)} of the active devices, from 0 at the bottom left."""
    table = {}
    pairs = len(groups)
    seen = {shaper: 0 for shaper in SHAPERS}
    for row, shaper in enumerate(row_shapers):
        turn = ROW_TURN * seen[shaper]
        seen[shaper] += 1
        for pair in range(pairs):
            group = groups[(pair + turn) % pairs]
            for column in (pair, 2 * pairs - 1 - pair):
                table[column, row] = (shaper, *group)
    return table


def collector(shaper, core, position):
    plus, minus = SHAPERS[shaper]["outputs"]
    even = position % 2 == 0
    return plus if even == (core == "A") else minus


def draw(name, row_shapers, groups):
    drawing = Drawing(name)
    npn = drawing.pcell("npn13G2", {"Nx": 1})
    unit = drawing.pcell("rppd", UNIT)
    table = placement(row_shapers, groups)
    columns, rows = 2 * len(groups), len(row_shapers)
    print(f"placing {len(table)} npn13G2 in {rows} rows of {columns}, with a ring of dummies")

    # Place the array and its dummy ring; device (column, row) of the table sits at site (column + 1, row + 1)
    def site(column, row):
        return PITCH_X * column, PITCH_Y * row

    width, height = columns + 2, rows + 2
    for column in range(width):
        for row in range(height):
            x, y = site(column, row)
            drawing.place(npn, x, y)
            if (column - 1, row - 1) in table:
                continue
            # Tie the dummy's base, emitter and collector together, then to its neighbours in the ring
            drawing.rect("Metal1", x + EMITTER_M1[0], y + BASE_BOTTOM, x + EMITTER_M1[2], y + COLLECTOR_TOP)
            if row in (0, height - 1) and column < width - 1:
                drawing.hline("Metal1", x, x + PITCH_X, y, 0.4)
            if column in (0, width - 1) and row < height - 1:
                drawing.vline("Metal1", x, y, y + PITCH_Y, 0.4)

    left, right = -PITCH_X / 2, PITCH_X * (width - 0.5)
    bottom, top = -PITCH_Y / 2, PITCH_Y * (height - 0.5)
    first_x, last_x = site(1, 0)[0] - PITCH_X / 2, site(columns, 0)[0] + PITCH_X / 2

    # Route each active device: collector riser up, base riser down, emitter straight up to its tail
    users = {}
    for (column, row), (shaper, core, position) in sorted(table.items()):
        x, y = site(column + 1, row + 1)
        nets = SHAPERS[shaper]
        tail_y = y + TAIL_Y["AB".index(core)]
        drawing.stack(x, tail_y, "Metal2", "Metal4")
        output = collector(shaper, core, position)
        output_y = y + OUTPUT_Y[nets["outputs"].index(output)]
        drawing.vline("Metal1", x, y + COLLECTOR_TOP - 0.1, output_y + PAD / 2, PAD)
        drawing.stack(x, output_y, "Metal1", "Metal5")
        base_y = y + BASE_Y[position]
        drawing.vline("Metal1", x, base_y - PAD / 2, y + BASE_BOTTOM + 0.1, PAD)
        drawing.stack(x, base_y, "Metal1", "Metal3")
        for net, level in ((nets["tails"]["AB".index(core)], tail_y), (output, output_y), (nets["bases"][position], base_y)):
            users.setdefault(net, set()).add(level)

    # Run the tail trunks on Metal3, then the collector trunks on Metal4, right of the array
    tails = [net for shaper in SHAPERS.values() for net in shaper["tails"] if net in users]
    outputs = [net for shaper in SHAPERS.values() for net in shaper["outputs"] if net in users]
    trunk_x = {net: right + 1.0 + TRUNK_PITCH * k for k, net in enumerate(tails)}
    trunk_x |= {net: right + 1.0 + TRUNK_PITCH * (len(tails) + 0.5 + k) for k, net in enumerate(outputs)}
    for nets_on, track, trunk in ((tails, "Metal4", "Metal3"), (outputs, "Metal5", "Metal4")):
        for net in nets_on:
            for level in sorted(users[net]):
                drawing.hline(track, first_x, trunk_x[net] + TRACK / 2, level)
                drawing.stack(trunk_x[net], level, trunk, track)
            drawing.vline(trunk, trunk_x[net], min(users[net]) - PAD / 2, max(users[net]) + PAD / 2, PAD)
            drawing.label(trunk, net, trunk_x[net], min(users[net]))

    # Stack the ladder units in one column, sine and cosine interleaved, a dummy at each end
    bases = [net for shaper in SHAPERS.values() for net in shaper["bases"]]
    base_x = {net: left - 1.0 - TRUNK_PITCH * (len(bases) - 1 - k) for k, net in enumerate(bases)}
    ladder_right = min(base_x.values()) - 5.0
    ladder_x = ladder_right - 3.5
    order = ["dummy"] + [f"{shaper}{k}" for k in range(LADDER_UNITS) for shaper in SHAPERS] + ["dummy"]
    ladder_bottom = (bottom + top) / 2 - UNIT_PITCH * len(order) / 2
    print(f"placing {len(order)} rppd units, {len(order) - 2} of them in the ladders")
    near_x, far_x = ladder_x + 0.28, ladder_x - UNIT_LENGTH - 0.28
    strap = {"S": (ladder_x + 1.0, "Metal2"), "C": (ladder_x + 2.0, "Metal3")}
    far_strap = {"S": (far_x - 1.0, "Metal2"), "C": (far_x - 2.0, "Metal3")}
    centres = {}
    for index, name in enumerate(order):
        y = ladder_bottom + UNIT_PITCH * index
        drawing.place(unit, ladder_x, y, 90)
        centre = y + 1.0
        if name == "dummy":
            # Both ends go to a substrate tie beside the unit, so the dummy is shorted to VSS
            tie_y = y - 1.3 if index == 0 else y + 3.3
            drawing.tap(far_x - 0.5, tie_y - 0.25, near_x + 0.5, tie_y + 0.25)
            for end in (near_x, far_x):
                drawing.vline("Metal1", end, min(centre, tie_y), max(centre, tie_y))
            continue
        shaper = name[0]
        centres[name] = centre
        for end, (x, metal) in ((near_x, strap[shaper]), (far_x, far_strap[shaper])):
            drawing.hline("Metal1", end, x, centre)
            drawing.stack(x, centre, "Metal1", metal)

    # Strap the units in series: even ladder nodes on the near side, odd nodes on the far side
    taps = {}
    for shaper, nets in SHAPERS.items():
        for node in range(1, LADDER_UNITS):
            x, metal = (strap if node % 2 == 0 else far_strap)[shaper]
            drawing.vline(metal, x, centres[f"{shaper}{node - 1}"], centres[f"{shaper}{node}"])
        for position, net in enumerate(nets["bases"]):
            node = 2 * position
            taps[net] = (shaper, centres[f"{shaper}{min(node, LADDER_UNITS - 1)}"])

    # Take each tap out on Metal5 to its base trunk on Metal4, then along each row on Metal3
    tap_x = ladder_x + 3.0
    for net, (shaper, y) in taps.items():
        x, metal = strap[shaper]
        drawing.hline(metal, x, tap_x, y)
        drawing.stack(tap_x, y, metal, "Metal5")
        drawing.hline("Metal5", tap_x, base_x[net] + TRACK / 2, y)
        drawing.stack(base_x[net], y, "Metal4", "Metal5")
        levels = users.get(net, set())
        for level in sorted(levels):
            drawing.hline("Metal3", base_x[net] - TRACK / 2, last_x, level)
            drawing.stack(base_x[net], level, "Metal3", "Metal4")
        drawing.vline("Metal4", base_x[net], min(levels | {y}) - PAD / 2, max(levels | {y}) + PAD / 2, PAD)
        drawing.label("Metal4", net, base_x[net], y)

    # Close the guard ring of substrate ties and join the dummy ring to it above and below
    ring_left, ring_right = far_x - 4.0, max(trunk_x.values(), default=right) + 2.0
    ring_bottom, ring_top = min(bottom, ladder_bottom) - 2.0, max(top, ladder_bottom + UNIT_PITCH * len(order)) + 2.0
    for x1, y1, x2, y2 in ((ring_left, ring_bottom, ring_right, ring_bottom + 0.6), (ring_left, ring_top - 0.6, ring_right, ring_top),
                           (ring_left, ring_bottom + 0.6, ring_left + 0.6, ring_top - 0.6),
                           (ring_right - 0.6, ring_bottom + 0.6, ring_right, ring_top - 0.6)):
        drawing.tap(x1, y1, x2, y2)
    for x in (ring_left + 0.3, ring_right - 0.3):
        drawing.vline("Metal1", x, ring_bottom + 0.05, ring_top - 0.05, 0.5)
    for column in range(width):
        x = site(column, 0)[0]
        drawing.vline("Metal1", x, ring_bottom + 0.3, 0, 0.4)
        drawing.vline("Metal1", x, site(0, height - 1)[1], ring_top - 0.3, 0.4)
    drawing.label("Metal1", "VSS", ring_left + 0.3, (ring_bottom + ring_top) / 2)
    return drawing


def main():
    parser = argparse.ArgumentParser(description="Draw the shaper core")
    parser.add_argument("--pair", action="store_true", help="only positions 0 and 1 of the sine cores, one row")
    parser.add_argument("--output", type=pathlib.Path, help="GDS to write (default build/layout/CELL.gds)")
    arguments = parser.parse_args()
    if arguments.pair:
        name, rows, groups = "shaper_pair", "S", [group for group in GROUPS if group[1] < 2]
    else:
        name, rows, groups = "shaper_core", ROW_SHAPERS, GROUPS
    output = arguments.output or ROOT / "build/layout" / f"{name}.gds"
    drawing = draw(name, rows, groups)
    drawing.write(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
