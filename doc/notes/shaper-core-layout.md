# Shaper core layout

The layout of shaper_core is drawn by layout/shaper_core.py from a placement table, with the kit's npn13G2 and rppd PCells. You build it with `make layout` (also part of `make all`), which writes build/layout/shaper_core.gds. The GDS is never committed. `python3 layout/shaper_core.py --pair` (run with `$PYTHON_EXE`) draws a single row that holds positions 0 and 1 of both sine cores, which is the cut that went through DRC and LVS first (against a scratch netlist of its 8 devices and both ladders, not kept).

![shaper core layout](../img/shaper_core_layout.png)

## Array

The 384 npn13G2 (Nx = 1) stand in 16 rows of 24, surrounded by one ring of dummies, on a pitch of 6.7 um by 7.6 um. Every row holds one shaper only, in the order SCCSSCCSSCCSSCCS from the bottom, so the sine and cosine rows have the same centroid. Within a row, each of the twelve groups of that shaper (cores A and B, positions 0 to 5) takes two columns mirrored about the centre line, and each further row of the same shaper turns the group order by five column pairs. Every Gilbert position therefore has its centroid at the centre of the array, and its 16 devices are spread over 8 rows and 8 column pairs.

A dummy has its base, emitter and collector joined on Metal1, and the dummies are chained on Metal1 into the guard ring of substrate ties around the block, so each one is shorted to VSS.

## Routing

Every row carries its own tracks, and each device reaches its tracks with a straight riser and a via stack:

| net | layer in the row | riser | trunk |
|---|---|---|---|
| bases (six ladder nodes of the row's shaper) | Metal3, 0.6 um pitch below the devices | Metal1 down from the base contact | Metal4, left of the array |
| tails TSA, TSB, TCA, TCB | Metal4, over the emitters | stack from the emitter's Metal2 | Metal3, right of the array |
| collector sums SP, SN, CP, CN | Metal5, above the devices | Metal1 up from the collector contact | Metal4, right of the tail trunks |

Because the A and B devices of a position share one base track in every row, their base lines from the ladder tap have the same length.

## Ladders

The two ladders are one column of 22 rppd units (2 um by 15.21 um, b = 0), turned by 90 degrees, with sine and cosine units alternating and one dummy unit at each end. Each dummy has both contacts on a substrate tie beside it. The series straps of the sine run on Metal2 and those of the cosine on Metal3. The even ladder nodes (NEAR, T1 to T4, FAR) all fall on the side facing the array, where a Metal5 connector takes each to its base trunk.

## Ports

Every port is labelled on its trunk in the top cell.

| port | layer |
|---|---|
| SNEAR, ST1 to ST4, SFAR, CNEAR, CT1 to CT4, CFAR | Metal4 |
| TSA, TSB, TCA, TCB | Metal3 |
| SP, SN, CP, CN | Metal4 |
| VSS | Metal1 (guard ring) |

## Checks and figures

`signoff run signoff/shaper_core.toml` checks DRC (the kit's KLayout deck, one thread), LVS, the capacitance-only extraction, the THD row on the extracted block and the planted fault. `signoff extract signoff/shaper_core.toml shaper_core` gives the extracted netlist alone in about 5 s.

From the run of `signoff run -j 2 signoff/shaper_core.toml` (verdict PASS, 49 s wall):

| check | result | time |
|---|---|---|
| drc | no violation | 9.5 s |
| lvs | 404 devices and 21 ports match | 4.8 s |
| pex | 4148 fF of wiring, area 31709 um2 | 5 s |
| faults | crossed_cosine_taps caught by LVS | 5.6 s |

| corner | worst THD, % | sine 1 kHz | cosine 1 kHz | sine 10 kHz | cosine 10 kHz | time |
|---|---|---|---|---|---|---|
| tt | 0.252 | 0.130 | 0.143 | 0.252 | 0.195 | 22 s |
| slow_cold | 0.233 | 0.125 | 0.150 | 0.233 | 0.203 | 17 s |
| fast_hot | 0.274 | 0.136 | 0.135 | 0.274 | 0.186 | 21 s |

At tt the schematic without wire loads gives 0.250 percent (sine, 10 kHz), so the extracted wiring adds little. The sine at 10 kHz is about twice its 1 kHz figure in both netlists. The sine crosses the ramp wrap at its steepest slope, so the few nanoseconds that the ladder nodes lag the 10 ns flyback show up there, and not in the cosine, which crosses the wrap at its flat peak.

## Testbench

benches/core_thd.spice drives the block through benches/core/fixture.spice: three-unit rppd strings from the bench ramp (10 ns flyback, 50 ohm per pin) to both ends of each ladder, tap currents of 1.94 times a PTAT reference (VT ln 8 over a kit rppd), the quadrature current into the cosine's near string and out of CFAR as on chip, tails of I0 plus and minus Is, every source with 100 Mohm output resistance, and the collectors held at 2.2 V as ammeters. The ramp span is read from a bench span replica of the same units and current type. At tt the span search of the design bench span_dc (`signoff sim signoff/shaper_core.toml span_dc --corner tt`) puts the THD optimum 0.02 percent above the replica's span, so no further search is run. The collector-emitter voltage stays between 1.11 and 1.25 V at tt, 1.33 and 1.45 V at slow_cold, and 0.77 and 0.96 V at fast_hot.
