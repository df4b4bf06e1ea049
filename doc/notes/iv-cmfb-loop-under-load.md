# Output common-mode loop under load

## Fault

With the datasheet's output load (10 pF from each output to ground, 200 kohm across) the output common-mode loop of each I/V amplifier had 49 to 54 degrees of phase margin at fast_hot and tt, against the specification's 55, while the loop bench read 65 to 69 degrees. The loop runs from the output sense (RS1/RS2 with CS1/CS2 to OCM) through the CMFB pair MC1/MC2 into the diode MC4 (CMO), which drives the gates of the first-stage loads M3/M4 (CMI). Those gates, with their Miller capacitance, load MC4's 1/gm and set a pole near the loop's crossover.

The bench broke CMO from CMI with a 1 GH choke, drove CMI through a 1 F capacitor and read -v(CMO)/v(CMI). That left CMO without the load that CMI puts on it, so the pole was missing from what it measured. Such a break is valid only where the driven side's impedance is far above the driving side's. The same holds, to a smaller degree, for the differential and input common-mode loops, whose breaks left the feedback network and the common-mode source gates off the driving side.

## Measurement

Every loop of the loop bench (benches/loop.spice on luzquad_core_open) and of the amplifier's own loop bench (benches/blocks/iv_loop.spice) is now broken by double injection. Each wire of a break holds a series voltage source and a shunt current source on its forward side, both zero at DC, so the DC circuit is the product's. One AC run injects the voltage and gives Tv, the ratio of the voltages on the two sides, and a second injects the current and gives Ti, the ratio of the currents towards the load on the two sides of the injection. T = (Tv Ti - 1)/(Tv + Ti + 2) (luzquad.measure.double_injection). A differential loop takes its two wires with opposite signs. luzquad.post holds the table of loops from which the runner writes the control block, one row a loop with its wires and the figures that it feeds.

The method was checked first on a two-pole loop in a scratch deck: a driver of gain 2000 over a 1 kHz pole with 10 kohm of output resistance into 10 kohm parallel 31.8 pF, which gives T = 1000 over poles at 1 kHz and 1 MHz and 51.90 deg of margin at 786 kHz. Double injection read 51.90 deg at 786 kHz. The choke break read 90.0 deg, voltage injection alone never crossed unity, and current injection alone read 53.2 deg at 1.0 MHz.

Twelve AC runs, each with its own operating-point search, take about twice the CPU of the six choke-break runs. The deck saves only the break nodes and currents, which cut ngspice's memory from 1.8 GB to 82 MB and the CPU at tt from 191 to 135 s.

## Runs on the circuit of 8f053f3

`signoff sim signoff/luzquad.toml loop --corner C`, one corner at a time with three runs at once, with the double-injection bench (commit after 8f053f3, circuit unchanged), against the choke-break bench of 8f053f3 (a clean export of it, same command). Both amplifiers read the same to 0.1 deg. CPU is user and system time of the whole command (tools/timed.py).

| corner | differential | output common mode | input common mode | output common-mode crossover | CPU |
|---|---|---|---|---|---|
| tt, choke break | 71.1 deg | 67.5 deg | 100.5 deg | 1.18 MHz | 83 s |
| tt, double injection | 69.0 deg | 53.8 deg | 91.8 deg | 1.15 MHz | 135 s |
| slow_cold, choke break | 72.2 deg | 69.2 deg | 101.1 deg | 0.92 MHz | 87 s |
| slow_cold, double injection | 70.3 deg | 57.7 deg | 94.0 deg | 0.91 MHz | 152 s |
| fast_hot, choke break | 69.4 deg | 65.5 deg | 99.5 deg | 1.42 MHz | 76 s |
| fast_hot, double injection | 67.3 deg | 49.3 deg | 89.3 deg | 1.37 MHz | 123 s |

The amplifier's own loop bench (`signoff sim signoff/luzquad.toml iv_loop --corner C`) read the output common-mode loop at 53.8, 57.8 and 49.4 deg at tt, slow_cold and fast_hot by double injection.
