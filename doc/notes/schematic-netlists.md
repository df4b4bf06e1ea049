# Leaf schematics and their netlists

The twelve leaf cells in xschem/ are drawn as a designer reads them: wires between device pins, signal flow from left to right, VDD at the top and VSS at the bottom, and net labels only on ports, on internal nets that must keep their names and on vector buses. Repeated devices are vectored instances: the 16 HBTs of each shaper position (QSA0_[0..15] and so on), the fine blocks of the strings (RSNF[63..1]), the ladder and foot replicas in span_ref, the tail units of the V/I converter (MTAIL[0..4], MTAIL[5..10]) and the levels of the Iq and Ip trees in quad_string. Each cell has a symbol (xschem/CELL.sym). The levels above are plain SPICE that instantiate the cells by port order, and xschem takes the `.subckt` port order from the symbol when one exists, so every symbol lists its pins in the port order the cell had before.

The redraw changes no device. ngspice draws mismatch in netlist order, so a device moved by one line changes every later sample; every cell except shaper_core must give the same device lines in the same order, with the same nodes, models and parameters. shaper_core is simulated from its extracted layout and checked by LVS, so for it the same devices with the same connections suffice, in any order.

## How to check a change

Netlist the cells before you change them and keep the netlists outside the project, then compare after the change:

```
make netlists && cp -r build/schematic /tmp/netlists-before
# edit the schematics
make compare-netlists REFERENCE=/tmp/netlists-before
```

`tools/compare_netlists.py` compares each cell's subcircuit name, port order, dot cards and device lines. It fails on a changed node, model or parameter, a dropped, added or moved device, a renamed instance where renames are not allowed, and on a netlist it cannot parse. The target allows any order in shaper_core and lists the renamed instances of quad_string.

## Result of the redraw

The reference was the set of netlists of main (9c74bb2), made with `make netlists` before the first cell was redrawn. After the last cell, `make compare-netlists` printed:

| cell | devices | result |
|---|---|---|
| bias | 18 | identical in order |
| cascode_diode | 2 | identical in order |
| chopper | 60 | identical in order |
| index_dac | 99 | identical in order |
| iv_amp | 47 | identical in order |
| level_shift | 15 | identical in order |
| qgain_trim | 81 | identical in order |
| quad_string | 494 | identical in order, 188 instances renamed |
| shaper_cascode | 53 | identical in order |
| shaper_core | 404 | same multiset; also identical in order |
| span_ref | 152 | identical in order |
| vi_converter | 104 | identical in order |

Apart from quad_string, every netlist is the same text as before. In quad_string the 188 switches of the Iq and Ip trees are named by level: XMQS followed by a 1 to 5 bit code became XMQ4_0 to XMQ0_31 (the digit is the QUAD bit of the level), and XMPS followed by a 1 to 6 bit code became XMP5_0 to XMP0_63. Their order, nodes and sizes are unchanged, and no bench, post script or record probes a device or node inside quad_string. The tree nodes keep their names (QT0..QT1111, PT0..PT11111).

`signoff run signoff/shaper_core.toml --only lvs` on the drawn shaper_core and the layout from `make layout` passed: 404 devices and 21 ports match (6 s).

The kit's xschemrc reads PDK from the environment, and with the PDK of another kit set it stopped with an error before the end of its own setup. The netlists came out the same, but the Makefile now runs xschem with PDK=ihp-sg13g2.
