#!/usr/bin/env python3
"""Shaper array schematic generator"""

import argparse
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent

# rppd geometry, shared by ladder, strings and span replica
UNIT_W = "2e-6"
UNIT_L = "15.21e-6"
# Fine units of 3.8 um keep the contact share at 6.4 percent (ladder unit 1.7), so a tap
# fraction drifts by about 50 ppm/K against the ladder. Units of 7.6 um (123 um wide) halved
# that, but their capacitance slowed the ladder ends at the flyback and took the cosine's THD at
# 10 kHz to 0.50 percent. Two units make one quadrature step.
FINE_W = "63.6e-6"
FINE_L = "3.8e-6"
UNITS_PER_SEGMENT = 2
LADDER_SEGMENTS = 5
STRING_UNITS_END = 1
STRING_UNITS_PIN = 2
FINE_TAPS = 64
QUAD_TAP_STRIDE = 2
PHASE_MID_TAP = 32
SPAN_FOOT_UNITS = 6

# index DAC source widths at L = 8u, 2u per uA of the 10 uA reference
TAP_W = "38.8u"
IQ_W = "57.11u"
IP_W = "42.4u"
SPAN_W = "77.8u"
# return diodes and sinks at L = 16u, 1.2u per uA
IQ_RET_W = "34.27u"
IP_RET_W = "25.44u"

DEVICES_PER_POSITION = 16
POSITIONS = 6
WIRE_LOAD = "50f"

PIN_OFFSETS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "npn": {"C": (20, -30), "B": (-20, 0), "E": (20, 30), "S": (20, 0)},
    "rppd": {"P": (0, -30), "M": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}

NPN_FORMAT = 'format="@spiceprefix@name @pinlist @model Nx=@Nx selft=@selft"'
MOS_FORMAT = 'format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"'


def micro(value):
    return float(value.rstrip("u")) * 1e-6


def junctions(width, fingers):
    """Source and drain areas and perimeters by the kit's own formulas for ng fingers."""
    finger = width / fingers
    z1, z2 = 0.34e-6, 0.38e-6
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return area, area, perimeter, perimeter
    source_area = finger * (2 * z1 + max(0, (fingers - 2) / 2) * z2)
    drain_area = finger * z2 / 2 * fingers
    source_perimeter = 2 * (finger * (2 + max(fingers - 2, 0) / 2) + 2 * z1 + max(fingers - 2, 0) / 2 * z2)
    drain_perimeter = (finger + z2) * fingers
    return source_area, drain_area, source_perimeter, drain_perimeter


class Sheet:
    def __init__(self, title):
        self.lines = [
            "v {xschem version=3.4.7 file_version=1.2}",
            "G {}",
            "K {}",
            "V {}",
            "S {}",
            "E {}",
        ]
        self.labels = 0
        self.x = 0
        self.y = 0
        self.row_start = 0
        self.text(title, -400, -600, 0.4)

    def text(self, body, x, y, size=0.2):
        self.lines.append(f"T {{{body}}} {x} {y} 0 0 {size} {size} {{}}")

    def ports(self, names):
        for index, name in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} -400 {-500 + 20 * index} 0 0 {{name=p{index + 1} lab={name}}}")

    def row(self, y, note=None):
        self.x = 0
        self.y = y
        if note:
            self.text(note, -300, y - 10)

    def _place(self):
        x, y = self.x, self.y
        self.x += 120
        return x, y

    def _labels(self, kind, x, y, nets):
        for pin, net in nets.items():
            dx, dy = PIN_OFFSETS[kind][pin]
            self.labels += 1
            flip = 1 if dx >= 0 else 0
            self.lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, kind, name, w, l, d, g, s, b, ng=1):
        x, y = self._place()
        source_area, drain_area, source_perimeter, drain_perimeter = junctions(micro(w), ng)
        symbol = "sg13_hv_nmos" if kind == "nmos" else "sg13_hv_pmos"
        self.lines.append(
            f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={symbol} "
            f"spiceprefix=X as={source_area:.4g} ad={drain_area:.4g} ps={source_perimeter:.4g} pd={drain_perimeter:.4g}"
            f"\n{MOS_FORMAT}}}"
        )
        self._labels(kind, x, y, {"D": d, "G": g, "S": s, "B": b})

    def npn(self, name, c, b, e):
        x, y = self._place()
        # Self-heating off: at about 1 uA a device warms by 0.01 K, and the thermal node
        # returns NaN at -40 C once a device is cut off.
        self.lines.append(f"C {{sg13g2_pr/npn13G2.sym}} {x} {y} 0 0 {{name={name} model=npn13G2 spiceprefix=X Nx=1 selft=0\n{NPN_FORMAT}}}")
        self._labels("npn", x, y, {"C": c, "B": b, "E": e, "S": "VSS"})

    def rppd(self, name, p, m, w=UNIT_W, l=UNIT_L):
        x, y = self._place()
        self.lines.append(
            f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body=VSS spiceprefix=X b=0 m=1}}"
        )
        self._labels("rppd", x, y, {"P": p, "M": m})

    def wire_loads(self, nets):
        self.row(self.y + 200, "wire load estimate")
        for net in nets:
            x, y = self._place()
            self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name=C{net} value={WIRE_LOAD}}}")
            self._labels("capa", x, y, {"p": net, "m": "VSS"})

    def write(self, cell):
        path = ROOT / "xschem" / f"{cell}.sch"
        path.write_text("\n".join(self.lines) + "\n")
        print(f"wrote {path.relative_to(ROOT)}")


def generated_note(sheet):
    sheet.text("Generated by tools/gen_shaper_core.py, edit the script and rerun it", -400, -560)


def unit_chain(sheet, prefix, start, end, count):
    nodes = [start] + [f"{prefix}_{k}" for k in range(1, count)] + [end]
    for k in range(count):
        sheet.rppd(f"R{prefix}{k}", nodes[k], nodes[k + 1])


def string(sheet, prefix, ladder_end, pin, named=None):
    """Ladder end, one unit, the fine block, two units, ramp pin; named renames fine taps."""
    named = named or {}
    nodes = [named.get(k, f"{prefix}_FT{k}") for k in range(FINE_TAPS)]
    unit_chain(sheet, f"{prefix}E", ladder_end, nodes[-1], STRING_UNITS_END)
    for k in range(FINE_TAPS - 1, 0, -1):
        sheet.rppd(f"R{prefix}F{k}", nodes[k], nodes[k - 1], FINE_W, FINE_L)
    unit_chain(sheet, f"{prefix}P", nodes[0], pin, STRING_UNITS_PIN)
    return nodes


def shaper_core():
    sheet = Sheet("Shaper array")
    generated_note(sheet)
    ports = ["VSS", "SNEAR", "SFAR", "CNEAR", "CFAR", "ST1", "ST2", "ST3", "ST4", "CT1", "CT2", "CT3", "CT4",
             "TSA", "TSB", "TCA", "TCB", "SP", "SN", "CP", "CN"]
    sheet.ports(ports)

    y = 0
    for shaper, near, far, taps, tails, outputs in (
        ("S", "SNEAR", "SFAR", ["ST1", "ST2", "ST3", "ST4"], ("TSA", "TSB"), ("SP", "SN")),
        ("C", "CNEAR", "CFAR", ["CT1", "CT2", "CT3", "CT4"], ("TCA", "TCB"), ("CP", "CN")),
    ):
        bases = [near] + taps + [far]

        # ladder
        sheet.row(y, f"{shaper} ladder, 5 x 4k as 2 x 2k units, w=2u for 0.19 percent rsh sigma per unit")
        for segment in range(LADDER_SEGMENTS):
            unit_chain(sheet, f"{shaper}L{segment}", bases[segment], bases[segment + 1], UNITS_PER_SEGMENT)
        y += 150

        # cores A and B
        for core, tail in zip("AB", tails):
            for position in range(POSITIONS):
                even = position % 2 == 0
                if core == "A":
                    collector = outputs[0] if even else outputs[1]
                else:
                    collector = outputs[1] if even else outputs[0]
                sheet.row(y, f"{shaper}{core} position {position}: 16 separate Nx=1 for matching")
                for k in range(DEVICES_PER_POSITION):
                    sheet.npn(f"Q{shaper}{core}{position}_{k}", collector, bases[position], tail)
                y += 120
        y += 100

    # The extracted layout carries the wire loads
    sheet.write("shaper_core")


def inverters(sheet, bits):
    for bit in bits:
        sheet.mos("pmos", f"MPI{bit}", "2u", "0.5u", f"{bit}B", bit, "VDD", "VDD")
        sheet.mos("nmos", f"MNI{bit}", "1u", "0.5u", f"{bit}B", bit, "VSS", "VSS")


def selection_tree(sheet, prefix, bits, source, targets, y):
    """PMOS tree that steers one source current to targets[code], the top bit at the root."""
    level_nodes = {"": source}
    for depth, bit in enumerate(reversed(bits)):
        next_nodes = {}
        sheet.row(y)
        for code_prefix, node in level_nodes.items():
            for value in "01":
                code = code_prefix + value
                if depth == len(bits) - 1:
                    target = targets[int(code, 2)]
                else:
                    target = f"{prefix}T{code}"
                gate = bit if value == "0" else f"{bit}B"
                sheet.mos("pmos", f"M{prefix}S{code}", "20u", "0.5u", target, gate, node, "VDD")
                next_nodes[code] = target
        level_nodes = next_nodes
        y += 120
    return y


def quad_string():
    sheet = Sheet("Ladder strings, quadrature and phase taps")
    generated_note(sheet)
    quad_bits = [f"QUAD{k}" for k in range(5)]
    phase_bits = [f"PHASE{k}" for k in range(6)]
    ports = ["VDD", "VSS", "RAMPP", "RAMPN", "SNEAR", "SFAR", "CNEAR", "CFAR", "IQ", "IP", "IPMID"] + quad_bits + phase_bits
    sheet.ports(ports)

    # strings
    y = 0
    taps = {}
    for prefix, end, pin in (("SN", "SNEAR", "RAMPP"), ("SF", "SFAR", "RAMPN"),
                             ("CN", "CNEAR", "RAMPP"), ("CF", "CFAR", "RAMPN")):
        sheet.row(y, f"{prefix} string: 3 units of 2k and 63 fine segments of 16.6 ohm (63.6u x 3.8u), identical in all four")
        # IPMID enters the near sine string where code 32 enters the far one, so mid code turns nothing
        named = {PHASE_MID_TAP: "IPMID"} if prefix == "SN" else None
        taps[prefix] = string(sheet, prefix, end, pin, named)
        y += 150

    # code complements
    sheet.row(y, "inverters from VDD, minimum size")
    inverters(sheet, quad_bits + phase_bits)
    y += 150

    # Iq selection tree, QUAD4 at the root
    sheet.text("Iq enters the cosine near string at every second fine tap, its return leaves at CFAR", -300, y - 40)
    sheet.row(y, "Iq tree: 20u/0.5u keeps five switches in series under 0.1 V")
    quad_taps = taps["CN"][::QUAD_TAP_STRIDE]
    y = selection_tree(sheet, "Q", quad_bits, "IQ", quad_taps, y)
    y += 100

    # Ip selection tree, PHASE5 at the root
    sheet.text("Ip enters the far sine string at any fine tap, its return leaves at SNEAR and the IPMID return at SFAR", -300, y - 40)
    sheet.row(y, "Ip tree: 20u/0.5u keeps six switches in series under 0.1 V")
    y = selection_tree(sheet, "P", phase_bits, "IP", taps["SF"], y)

    sheet.y = y
    sheet.wire_loads(ports[2:])
    sheet.write("quad_string")


def span_ref():
    sheet = Sheet("Span replica")
    generated_note(sheet)
    ports = ["VDD", "VSS", "ISPAN", "RSPANP", "RSPANN"]
    sheet.ports(ports)

    sheet.row(0, "near string replica")
    string(sheet, "RN", "LADDER_NEAR", "RSPANP")
    sheet.row(150, "ladder replica, 10 units")
    unit_chain(sheet, "RL", "LADDER_NEAR", "LADDER_FAR", UNITS_PER_SEGMENT * LADDER_SEGMENTS)
    sheet.row(300, "far string replica")
    string(sheet, "RF", "LADDER_FAR", "RSPANN")
    sheet.row(450, "foot, 6 units, keeps RSPANN above 0.3 V cold")
    unit_chain(sheet, "RB", "RSPANN", "VSS", SPAN_FOOT_UNITS)

    # ISPAN arrives at RSPANP
    sheet.row(600, "ISPAN enters at RSPANP")
    sheet.rppd("RIN", "ISPAN", "RSPANP", "4e-6", "0.5e-6")
    sheet.y = 600
    sheet.wire_loads(["ISPAN", "RSPANP", "RSPANN"])
    sheet.write("span_ref")


def index_dac():
    sheet = Sheet("Index DAC")
    generated_note(sheet)
    bits = [f"INDEX{k}" for k in range(5)]
    taps = ["ST1", "ST2", "ST3", "ST4", "CT1", "CT2", "CT3", "CT4"]
    ports = ["VDD", "VSS", "IB_DAC"] + bits + taps + ["IQ", "IQRET", "IP", "IPMID", "IPRETN", "IPRETF", "ISPAN"]
    sheet.ports(ports)

    # input diode and sinks
    sheet.row(0, "NMOS input diode and its 1:1 copies, 32 fingers of 1u/14u each at the 0.91 V of the former 8u/4u diode")
    for name, drain in (("MNREF", "IB_DAC"), ("MNTRIM", "GT"), ("MNPLAIN", "GU"), ("MNCAS", "VCP")):
        sheet.mos("nmos", name, "32u", "14u", drain, "IB_DAC", "VSS", "VSS", ng=32)
    sheet.text("3 of the same fingers sink 3 IB/32 for the code current, LSB 3 IB/1024", 500, -40)
    sheet.mos("nmos", "MNSTEP", "3u", "14u", "GB", "IB_DAC", "VSS", "VSS", ng=3)

    # cascode bias
    sheet.row(150, "diode 12u/8u at 10 uA sits 1.4 V below VDD: main sources keep 0.25 V over saturation at gm/ID 3.6")
    sheet.mos("pmos", "MPCAS", "12u", "8u", "VCP", "VCP", "VDD", "VDD")

    # trimmed and plain references
    sheet.row(300, "cascoded PMOS references 20u/8u at 10 uA, gm/ID 3.6, the unit density of every source below")
    sheet.mos("pmos", "MPTRIM", "20u", "8u", "XT", "GT", "VDD", "VDD")
    sheet.mos("pmos", "MPTRIMC", "20u", "1u", "GT", "VCP", "XT", "XT")
    sheet.mos("pmos", "MPPLAIN", "20u", "8u", "XU", "GU", "VDD", "VDD")
    sheet.mos("pmos", "MPPLAINC", "20u", "1u", "GU", "VCP", "XU", "XU")

    # code current
    sheet.row(450, "binary code current from units of 1u/8u: a diode of 32 units, bits of 1 to 16, the half step of 16")
    sheet.mos("pmos", "MPSTEP", "32u", "8u", "GB", "GB", "VDD", "VDD", ng=32)
    sheet.text("half of the code full scale taken from GT, so code 16 is nominal", 700, 410)
    sheet.mos("pmos", "MPHALF", "16u", "8u", "XHALF", "GB", "VDD", "VDD", ng=16)
    for k in range(len(bits)):
        sheet.mos("pmos", f"MPBIT{k}", f"{2 ** k}u", "8u", f"XBIT{k}", "GB", "VDD", "VDD", ng=2 ** k)
    sheet.row(525, "cascodes of the same units hold every code device at one drain voltage")
    sheet.mos("pmos", "MPHALFC", "16u", "1u", "GT", "VCP", "XHALF", "XHALF", ng=16)
    for k in range(len(bits)):
        sheet.mos("pmos", f"MPBIT{k}C", f"{2 ** k}u", "1u", f"BIT{k}", "VCP", f"XBIT{k}", f"XBIT{k}", ng=2 ** k)
    sheet.row(600, "steering switches and inverters, minimum size")
    for k, bit in enumerate(bits):
        sheet.mos("nmos", f"MNON{k}", "1u", "0.5u", f"BIT{k}", bit, "SUM", "VSS")
        sheet.mos("nmos", f"MNOFF{k}", "1u", "0.5u", f"BIT{k}", f"{bit}B", "VSS", "VSS")
        sheet.mos("pmos", f"MPI{k}", "2u", "0.5u", f"{bit}B", bit, "VDD", "VDD")
        sheet.mos("nmos", f"MNI{k}", "1u", "0.5u", f"{bit}B", bit, "VSS", "VSS")
    sheet.row(750, "code sum mirror 1:1, long for low DIBL")
    sheet.mos("nmos", "MNSUM", "2u", "8u", "SUM", "SUM", "VSS", "VSS")
    sheet.mos("nmos", "MNSUMC", "2u", "8u", "GT", "SUM", "VSS", "VSS")

    # tap sources
    sheet.row(900, f"tap sources {TAP_W}/8u = 1.94 x reference, same L and density, cascodes of equal width")
    for tap in taps:
        sheet.mos("pmos", f"MP{tap}", TAP_W, "8u", f"X{tap}", "GT", "VDD", "VDD")
        sheet.mos("pmos", f"MP{tap}C", TAP_W, "1u", tap, "VCP", f"X{tap}", f"X{tap}")

    # offset currents
    sheet.row(1050, f"Iq {IQ_W}/8u and Ip {IP_W}/8u: copies of the reference at gm/ID 3.6, so their ratio to the taps holds over temperature")
    sheet.mos("pmos", "MPIQ", IQ_W, "8u", "XQ", "GT", "VDD", "VDD")
    sheet.mos("pmos", "MPIQC", IQ_W, "1u", "IQ", "VCP", "XQ", "XQ")
    sheet.mos("pmos", "MPIP", IP_W, "8u", "XP", "GT", "VDD", "VDD")
    sheet.mos("pmos", "MPIPC", IP_W, "1u", "IP", "VCP", "XP", "XP")
    sheet.mos("pmos", "MPIPM", IP_W, "8u", "XPM", "GT", "VDD", "VDD")
    sheet.mos("pmos", "MPIPMC", IP_W, "1u", "IPMID", "VCP", "XPM", "XPM")

    # on-chip returns
    sheet.row(1200, "returns: a copy of each source into an NMOS diode at L 16u, gm/ID 3.9, and 1:1 sinks of the same size")
    sheet.mos("pmos", "MPQF", IQ_W, "8u", "XQF", "GT", "VDD", "VDD")
    sheet.mos("pmos", "MPQFC", IQ_W, "1u", "QD", "VCP", "XQF", "XQF")
    sheet.mos("nmos", "MNQD", IQ_RET_W, "16u", "QD", "QD", "VSS", "VSS")
    sheet.mos("nmos", "MNRET", IQ_RET_W, "16u", "IQRET", "QD", "VSS", "VSS")
    sheet.mos("pmos", "MPPF", IP_W, "8u", "XPF", "GT", "VDD", "VDD")
    sheet.mos("pmos", "MPPFC", IP_W, "1u", "PD", "VCP", "XPF", "XPF")
    sheet.mos("nmos", "MNPD", IP_RET_W, "16u", "PD", "PD", "VSS", "VSS")
    sheet.mos("nmos", "MNRETN", IP_RET_W, "16u", "IPRETN", "PD", "VSS", "VSS")
    sheet.mos("nmos", "MNRETF", IP_RET_W, "16u", "IPRETF", "PD", "VSS", "VSS")

    # span current, untrimmed
    sheet.row(1350, f"ISPAN {SPAN_W}/8u, 2 x 1.94 x plain reference plus 0.08 percent for the span optimum")
    sheet.mos("pmos", "MPSPAN", SPAN_W, "8u", "XS", "GU", "VDD", "VDD")
    sheet.mos("pmos", "MPSPANC", SPAN_W, "1u", "ISPAN", "VCP", "XS", "XS")

    sheet.y = 1350
    sheet.wire_loads(ports[2:])
    sheet.write("index_dac")


def qgain_trim():
    sheet = Sheet("Q gain trim of the cosine tails")
    generated_note(sheet)
    bits = [f"QGAIN{k}" for k in range(5)]
    ports = ["VDD", "VSS", "GA", "GB", "VCN", "PC", "TCA", "TCB"] + bits
    sheet.ports(ports)
    sheet.text("Each tail sinks 17/16 of the quad output and takes back (32 - code)/256 through a PMOS copy of a 1/8 branch,", -300, -80)
    sheet.text("so the cosine tail is (240 + code)/256 of the sine tail. Every NMOS here, the quad output diodes and the sine", -300, -60)
    sheet.text("copies are two 5u/2u fingers in series, because a stack against a single device drifted by 0.44 percent to 125 C.", -300, -40)

    y = 0
    for tail, gate in (("A", "GB"), ("B", "GA")):
        out = f"TC{tail}"

        # fixed branch and feed branch
        sheet.row(y, f"{out} fixed: 2 in series x 17 fingers of 5u/2u = 17/16 of MMB{gate} (2 x 16), cascode 42.5u/1u at the sine cascode's density")
        sheet.mos("nmos", f"MNF{tail}L", "85u", "2u", f"NF{tail}", gate, "VSS", "VSS", ng=17)
        sheet.mos("nmos", f"MNF{tail}U", "85u", "2u", f"ZF{tail}", gate, f"NF{tail}", "VSS", ng=17)
        sheet.mos("nmos", f"MNF{tail}C", "42.5u", "1u", out, "VCN", f"ZF{tail}", "VSS")
        y += 120
        sheet.row(y, f"{out} feed: 2 in series x 2 fingers of 5u/2u = 1/8, into the PMOS diode")
        sheet.mos("nmos", f"MNB{tail}L", "10u", "2u", f"NB{tail}", gate, "VSS", "VSS", ng=2)
        sheet.mos("nmos", f"MNB{tail}U", "10u", "2u", f"ZB{tail}", gate, f"NB{tail}", "VSS", ng=2)
        sheet.mos("nmos", f"MNB{tail}C", "5u", "1u", f"PG{tail}", "VCN", f"ZB{tail}", "VSS")
        y += 120

        # PMOS copies of the feed in units of 2u/8u
        sheet.row(y, "PMOS diode of 32 units 2u/8u, cascoded from PC like every copy")
        sheet.mos("pmos", f"MPD{tail}", "64u", "8u", f"XD{tail}", f"PG{tail}", "VDD", "VDD", ng=32)
        sheet.mos("pmos", f"MPD{tail}C", "64u", "1u", f"PG{tail}", "PC", f"XD{tail}", "VDD", ng=32)
        sheet.mos("pmos", f"MPU{tail}", "2u", "8u", f"XU{tail}", f"PG{tail}", "VDD", "VDD")
        sheet.mos("pmos", f"MPU{tail}C", "2u", "1u", out, "PC", f"XU{tail}", "VDD")
        y += 120
        sheet.row(y, "bit copies of 1 to 16 units; a set bit dumps its current to VSS, a clear bit returns it to the tail")
        for k in range(len(bits)):
            units = 2 ** k
            width = f"{2 * units}u"
            sheet.mos("pmos", f"MPB{tail}{k}", width, "8u", f"XB{tail}{k}", f"PG{tail}", "VDD", "VDD", ng=units)
            sheet.mos("pmos", f"MPB{tail}{k}C", width, "1u", f"PB{tail}{k}", "PC", f"XB{tail}{k}", "VDD", ng=units)
        y += 120
        sheet.row(y, "NMOS steering switches 1u/0.5u, 2 V of gate drive at the tail")
        for k, bit in enumerate(bits):
            sheet.mos("nmos", f"MNS{tail}{k}T", "1u", "0.5u", f"PB{tail}{k}", f"{bit}B", out, "VSS")
            sheet.mos("nmos", f"MNS{tail}{k}D", "1u", "0.5u", f"PB{tail}{k}", bit, "VSS", "VSS")
        y += 150

    # code complements
    sheet.row(y, "inverters from VDD, minimum size")
    inverters(sheet, bits)

    sheet.y = y
    sheet.wire_loads(ports[2:])
    sheet.write("qgain_trim")


CELLS = {"shaper_core": shaper_core, "quad_string": quad_string, "index_dac": index_dac, "span_ref": span_ref,
         "qgain_trim": qgain_trim}


def main():
    parser = argparse.ArgumentParser(description="Write the shaper array schematics")
    parser.add_argument("cells", nargs="*", help="cells to write (default: all)")
    cells = parser.parse_args().cells or list(CELLS)
    unknown = [cell for cell in cells if cell not in CELLS]
    if unknown:
        parser.error(f"unknown cell {unknown[0]}")
    for cell in cells:
        print(f"generating {cell}")
        CELLS[cell]()


if __name__ == "__main__":
    main()
