# Output common-mode loop under load

## Fault

With the datasheet's output load (10 pF from each output to ground, 200 kohm across) the output common-mode loop of each I/V amplifier had 49 to 54 degrees of phase margin at fast_hot and tt, against the specification's 55, while the loop bench read 65 to 69 degrees. The loop runs from the output sense (RS1/RS2 with CS1/CS2 to OCM) through the CMFB pair MC1/MC2 into the diode MC4 (CMO), which drives the gates of the first-stage loads M3/M4 (CMI). Those gates load MC4's 1/gm and set a pole a few times above the loop's crossover.

The bench broke CMO from CMI with a 1 GH choke, drove CMI through a 1 F capacitor and read -v(CMO)/v(CMI). That left CMO without the load that CMI puts on it, so the pole was missing from what it measured. Such a break is valid only where the driven side's impedance is far above the driving side's. The same holds, to a smaller degree, for the differential and input common-mode loops, whose breaks left the feedback network and the common-mode source gates off the driving side.

## Measurement

Every loop of the loop bench (benches/loop.spice on luzquad_core_open) and of the amplifier's own loop bench (benches/blocks/iv_loop.spice) is now broken by double injection. Each wire of a break holds a series voltage source and a shunt current source on its forward side, both zero at DC, so the DC circuit is the product's. One AC run injects the voltage and gives Tv, the ratio of the voltages on the two sides, and a second injects the current and gives Ti, the ratio of the currents towards the load on the two sides of the injection. T = (Tv Ti - 1)/(Tv + Ti + 2) (luzquad.measure.double_injection). A differential loop takes its two wires with opposite signs. luzquad.post holds the table of loops from which the runner writes the control block, one row a loop with its wires and the figures that it feeds.

The method was checked first on a two-pole loop in a scratch deck: a driver of gain 2000 over a 1 kHz pole with 10 kohm of output resistance into 10 kohm parallel 31.8 pF, which gives T = 1000 over poles at 1 kHz and 1 MHz and 51.90 deg of margin at 786 kHz. Double injection read 51.90 deg at 786 kHz. The choke break read 90.0 deg, voltage injection alone never crossed unity, and current injection alone read 53.2 deg at 1.0 MHz.

Twelve AC runs, each with its own operating-point search, take about 1.6 times the CPU of the six choke-break runs. The deck saves only the break nodes and currents, which cut ngspice's memory from 1.8 GB to 82 MB and the CPU at tt from 191 to 135 s. Where ngspice's own operating-point search fails, the runner takes the nodesets of the start-up deck as before (note on the operating point of the loop bench at slow_cold). That path, forced in a scratch copy of 7ddcf6b at slow_cold, read every figure as the direct search did to 1e-4 deg, with 168 s of CPU. Forced at tt, it had not finished after the bench's 15 minutes, because a search from those nodesets takes about a minute at tt and the bench now makes twelve. The direct search completes at tt, slow_cold and fast_hot on this machine, so that path is not taken there. With the V/I's Vbe/R loop added as a seventh loop the bench makes fourteen AC runs, and the direct search still completes at the three corners (147, 170 and 106 s of ngspice, three corners at once).

## Runs on the circuit of 8f053f3

`signoff sim signoff/luzquad.toml loop --corner C`, one corner at a time with three runs at once, with the double-injection bench of 7aed16d (circuit of 8f053f3) and with the choke-break bench of 8f053f3 (a clean export of that commit, same command). Both amplifiers read the same to 0.1 deg. CPU is user and system time of the whole command (tools/timed.py).

| corner | differential | output common mode | input common mode | output common-mode crossover | CPU |
|---|---|---|---|---|---|
| tt, choke break | 71.1 deg | 67.5 deg | 100.5 deg | 1.18 MHz | 83 s |
| tt, double injection | 69.0 deg | 53.8 deg | 91.8 deg | 1.15 MHz | 135 s |
| slow_cold, choke break | 72.2 deg | 69.2 deg | 101.1 deg | 0.92 MHz | 87 s |
| slow_cold, double injection | 70.3 deg | 57.7 deg | 94.0 deg | 0.91 MHz | 152 s |
| fast_hot, choke break | 69.4 deg | 65.5 deg | 99.5 deg | 1.42 MHz | 76 s |
| fast_hot, double injection | 67.3 deg | 49.3 deg | 89.3 deg | 1.37 MHz | 123 s |

The amplifier's own loop bench (`signoff sim signoff/luzquad.toml iv_loop --corner C`) read the output common-mode loop at 53.8, 57.8 and 49.4 deg at tt, slow_cold and fast_hot by double injection.

## Cause

At the operating point of the loop's block bench at tt, the diode MC4 (5/2 um at 5.6 uA) had a gm of 27 uS, and the gates of M3 and M4 (24/6 um each, 0.47 pF of gate capacitance each) with MC4's own gave a pole at CMO near 4.5 MHz, 4.3 MHz at fast_hot. At the crossover of 1.15 to 1.37 MHz it took 14 to 18 degrees, about what the choke break left out. The loop gain up to that pole is set by gm of MC1 over gm of MC4 (61 over 27 uS).

## Attempts

Each on the amplifier's own loop bench by double injection, `signoff sim signoff/luzquad.toml iv_loop --corner tt,slow_cold,fast_hot` in a scratch copy of the tree with the amplifier's netlist edited, margins of the output common-mode loop at tt, slow_cold and fast_hot, and the output common mode against VDD/2 at the three corners.

| attempt | change | margin | output common mode |
|---|---|---|---|
| before | MC3 4/1, MC4 and MC5 5/2, MC1 and MC2 10/2 um | 53.8, 57.8, 49.4 deg | +24, +21, +29 mV |
| 1 | CMFB tail, diodes and pair three times as wide (MC3 12/1, MC4 and MC5 15/2, MC1 and MC2 30/2) | 58.1, 61.4, 54.5 deg | +30, +31, +30 mV |
| 2 | tail and diodes three times as wide, pair as before (MC3 12/1, MC4 and MC5 15/2) | 68.8, 71.2, 66.4 deg | +49, +49, +50 mV |
| 3 | as 2 with the diodes at 13/2 um, taken | 66.1, 68.7, 63.4 deg | +8, +14, -2.5 mV |

Attempt 1 moves the pole by three but keeps the loop gain, so the crossover stays near 1.3 MHz and fast_hot still misses. Attempt 2 also lowers the loop gain, because gm of MC1 rises more slowly than its current, but MC4 at 15/2 um carries more than half the tail for M3 and M4 to reach their current, so the output common mode sits 50 mV above VDD/2 and takes that much from the upward swing at 3.0 V. The diode width sets that share: 12, 13, 15, 16, 17 and 18 um gave 61.8, 63.4, 66.4, 67.8, 69.1 and 70.4 deg at fast_hot with the output common mode at -29, -2.5, +50, +77, +104 and +131 mV. Other points of the same sweep: the tail and diodes twice as wide (MC3 8/1, MC4 and MC5 8.5 to 10/2 um) gave 57.4 to 61.6 deg at fast_hot, four times as wide (16/1, 17/2 um) 66.2 deg, and CS1 and CS2 at 25 by 25 um in place of 16 by 16 um added 4 deg to the output common-mode loop and took 0.7 deg from the differential one.

## Fix

The CMFB tail MC3 is 12/1 um (30 uA at 27 C, three bias units) and the diodes MC4 and MC5 are 13/2 um. MC4 carries 14.5 uA at tt with a gm of 70 uS, so the pole at CMO sits near 11 MHz, and the loop gain up to it falls by 0.69 (gm of MC1 109 uS). Only sizes changed: iv_amp keeps its devices and their order, so every mismatch draw keeps its place, and the input pair, the loads M3 and M4 and the feedback network are as before. The two amplifiers draw 40 uA more from VDD.

## Runs on 7ddcf6b

Loop bench, `signoff sim signoff/luzquad.toml loop --corner C` at each corner, three runs at once. Both amplifiers read the same to 0.1 deg.

| corner | differential (pm_dm) | output common mode (pm_ocm) | input common mode (pm_icm) | output common-mode crossover | CPU |
|---|---|---|---|---|---|
| tt | 69.0 deg | 66.1 deg | 89.3 deg | 0.92 MHz | 129 s |
| slow_cold | 70.3 deg | 68.7 deg | 92.0 deg | 0.72 MHz | 150 s |
| fast_hot | 67.2 deg | 63.4 deg | 86.5 deg | 1.12 MHz | 110 s |

The amplifier's own loop bench by double injection, before (the netlist of 8f053f3 in a scratch copy of 7aed16d) and on 7ddcf6b, `signoff sim signoff/luzquad.toml iv_loop --corner tt,slow_cold,fast_hot` and `signoff sim benches/records.toml iv_loop --corner slow_cold_high,fast_hot_low,slow_passives_fast,fast_passives_slow`:

| corner | differential | output common mode, before | output common mode | input common mode |
|---|---|---|---|---|
| tt | 69.0 deg | 53.8 deg | 66.1 deg | 89.4 deg |
| slow_cold | 71.0 deg | 57.8 deg | 68.7 deg | 92.5 deg |
| fast_hot | 66.7 deg | 49.4 deg | 63.4 deg | 86.1 deg |
| slow_cold_high | 70.6 deg | 57.6 deg | 68.6 deg | 92.7 deg |
| fast_hot_low | 67.0 deg | 49.7 deg | 63.6 deg | 86.1 deg |
| slow_passives_fast | 65.7 deg | 52.0 deg | 65.1 deg | 92.4 deg |
| fast_passives_slow | 72.3 deg | 55.8 deg | 67.6 deg | 86.8 deg |

The differential margin moved by less than 0.05 deg at every corner and crossing, and the input common-mode margin fell by 1.8 to 2.9 deg.

The rest, on 7ddcf6b against the same benches on the circuit before (the CI run of 15abafa, whose circuit and benches are those of 8f053f3, or a clean export of 8f053f3 where named):

| bench | before | 7ddcf6b |
|---|---|---|
| channel error, tt, slow_cold, fast_hot (`signoff sim signoff/luzquad.toml channel --corner C`) | 0.254, 0.250, 0.212 % | 0.255, 0.249, 0.212 % |
| in-phase reading G, same runs | 0.974, 0.980, 0.925 V | 0.974, 0.980, 0.925 V |
| start-up, tt, slow_cold, fast_hot (`signoff sim` of the start-up bench, export of 8f053f3 before) | 10.06, 10.02, 10.03 us | 10.10, 10.08, 10.06 us |
| start-up at slow_cold_high, fast_hot_low, slow_passives_fast and fast_passives_slow (`signoff sim benches/records.toml startup`) | 10.10, 10.04, 10.08, 10.08 us | 10.19, 10.06, 10.09, 10.14 us |
| reverse_eb_v, corners and crossings | 1.34, 1.44, 1.15, 1.44, 1.09, 1.48, 1.11 V | the same |
| supply current at tt (`signoff sim signoff/luzquad.toml supply --corner tt`) | 1.28 mA | 1.317 mA |
| offset I / Q, worst of 20 at tt (`signoff sim signoff/luzquad.toml offset --corner tt --samples 20 -j 3`) | 2.45 / 1.27 mV (samples 18 and 2) | 2.465 / 1.274 mV (samples 18 and 2) |

Every offset sample moved by less than 0.015 mV against the table of the note on the offset of the I/V amplifiers. The output common mode now settles 30 to 90 ns later, because its loop crosses over lower. The channel bench took 473, 476 and 465 s of CPU at tt, slow_cold and fast_hot, and the offset run 3503 s over the 20 samples, three at once.
