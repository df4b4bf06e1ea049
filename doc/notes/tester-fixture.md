# The tester's fixture: the core from its operating point

## Fault

The CI run of be60810 took 617 core-minutes on 8 cores. On a machine of 2 cores that is about five hours, and the run was cut at its 120 minutes. 405 of the 617 core-minutes were in the 60 mismatch samples of the quadrature bench. Each sample ran a tester's pass (64 stairs) and an evaluation at the corner (32 stairs), both on the whole chip from the supply ramp. With the control logic's XSPICE bridges in the deck, ngspice cuts trtol from 7 to 1 ('Reducing trtol to 1 for xspice A devices'), and the supply ramp alone held 2019 of the 7263 accepted time points of a tester's pass at tt.

## Cause

A tester's point is a settled DC reading. Its value depends on the core, its codes and its chop state, and the register, the chop logic and their level shifters deliver only static levels to the core's pins while the tester reads. Running the whole chip from its supply ramp for each pass paid for the logic's time-step limit and the start-up, and neither bears on the reading.

## Fix

- benches/tester_fixture.spice holds luzquad_core alone. Its codes come from sources at 0 or VDD and its chop pin is driven through 10 ns edges, as the level shifters drive them. The run starts from the core's operating point at full supply, with zero input and chop state 0. At 27 C (tt, ss and ff) and at slow_cold and fast_hot ngspice's dynamic gmin stepping finds that point in about 1400 to 1600 iterations (13 s at tt). Where the search fails, luzquad.trimmed runs the deck again from a 10 us supply ramp.
- The tester's pass steps plus full scale alone in both chop states: 32 points. On the 63 tester passes of the CI run of be60810, the shapes from the plus-full-scale half chose the same four codes as the 64 points in every pass. Their skew, sine phase and Q/I ratio were within 7e-6 degree, 5e-6 degree and 1.2e-7 (a scratch script on that run's records). The trim procedure takes either pass.
- The stair decks set trtol 20. It is a loosening that luzquad.trimmed takes back if a run stops, but signoff voids a run that stopped, so the fixture has to keep every run from stopping. The decks check that ngspice reached the stop time. The stair tick falls over the edge's length, so no two breakpoints sit 1 ns apart. Breakpoints every 5 ns follow the chop edge (below).
- Benches of one run that begin with the same tester's pass (same header, netlist, deck and codes) share it under a lock: the first runs it, and the others take its record.
- The offset and agreement benches run the core on the same fixture with its ramp wrapping and its chop toggling at each wrap.
- The core comes first in the chip's netlist. ngspice draws mismatch in netlist order, so a mismatch sample of the chip now holds the same core as that sample of the fixture. Every sample is redrawn from those of earlier runs.

## Runs

Scratch runs on this tree at tt without mismatch, 4 to 6 ngspice runs at once on 8 cores. The whole-chip tester's pass of de63864 was the reference:

| run | CPU | accepted points | iterations | 64 points against the whole-chip pass |
|---|---|---|---|---|
| whole chip from the supply ramp (de63864) | 255 s | 7263 | 20468 | |
| core from its operating point, trtol 7 | 84 s | 3288 | 9879 | within 16.5 uV, same codes, skew -0.01213 against -0.01207 deg |
| the same, trtol 20, tick falling over 2 us | 62 s | 2060 | 6937 | within 10 uV of trtol 7 |
| trtol 50 / 200 | 63 / 45 s | 1732 / 1353 | 6094 / 5043 | within 34 / 147 uV of trtol 7 |
| reltol 1e-3 | 53 s | 2307 | 6925 | within 230 uV of reltol 1e-4 |
| tick as a PWL with two breakpoints a stair, trtol 20 | 71 s | 1821 | 6624 | within 40 uV |

With the stairs' own 2 us chop edge, runs at reltol 1e-3 and at trtol 50 ended at 1.29 ms, where the chop state changes. No message was printed and no error was returned, and the record stopped there. The decks therefore check the record's last time against the stop time, and the chop pin has its own 10 ns edge.

In the first CI run of this fixture (3ec874b, 8 cores), the tester's pass of fast_hot sample 7 stopped on 'timestep too small' in QC at 741 us, at trtol 20. That is the change of chop state. Its run without the loosening completed, but signoff voids a run that printed a stop, so quad, pins and the stretch rows had no value there. Taking the input to zero around the change (5045ed9) let that pass complete. In the CI run of 5045ed9 on 2 cores, the evaluation of fast_hot sample 19 then stopped at 741.017 us. The strict rerun of that evaluation shows the cause. The chopper's break and make come about 6 and 18 ns after the chop edge, and each needs steps of about 0.03 ns. The strict run entered them with steps of 0.64 ns at most. The loosened run grew its step to 2.2 ns before the make and stopped in it. A 100 ns or a 1 ns chop edge, or the edge at the stair's start, let that evaluation complete, so the stop depends on where the steps happen to fall. Breakpoints every 5 ns after the edge also let it complete, but steps still reached 2.5 ns between them. The fixture therefore puts a corner every 2 ns for 104 ns after the chop edge (a pulse of 13 periods), which restarts the step at 0.2 ns, and the dip is gone. With it the pass of sample 7 (without the dip) and the evaluation of sample 19 completed, within 13 and 24 uV of their strict runs and with the same codes. Their iterations rose by 4 to 6 percent.

A DC sweep through the points was tried first on the same core, with the chop state and levels as functions of a swept source. It converged over the 16 points at plus full scale in chop state 0, in 1778 iterations with its operating point. It did not converge at the change to minus full scale at the end of the span, nor at the operating point at minus full scale there, nor at the change of chop state at plus full scale. There dynamic and true gmin stepping and source stepping failed, and ngspice's transient operating point was still running after minutes. rshunt 1e9 or 1e8 and gmin 1e-8 did not change this. With the node voltages of a 60 us start-up as nodesets, the first point alone took over two minutes. On the fixture itself the operating point takes 1365 iterations (13 s) at tt without mismatch. Given its own node voltages as nodesets, it took 1376 iterations and 83 s; given them for tt sample 5, it took 1487 iterations and 81 s. So each run searches from scratch.

Checks through `signoff sim` on this tree:

- quadrature at slow_cold with 2 samples: without mismatch 0.008553 deg and 0.020657 % at the pins (0.008534 and 0.020645 in the CI run of be60810). The tester's passes took 47 to 57 s and the evaluations 61 to 67 s, three runs at once.
- quadrature and channel at tt: quadrature 0.01209 deg, channel 0.2549 % (0.255 in that run).
- surface at tt: 2D-INLF 0.1716 and 0.2020 % (0.1712 and 0.2016 in that run).
- The whole-chip tester's pass of slow_cold sample 3 with the core first in the chip's netlist read the fixture's 64 points within 10.6 uV, with the same codes.
- offset at tt, samples 1 and 2: the core running read I 0.0086 and 0.6694 mV and Q 0.2893 and 0.1672 mV in 58 s a run. The whole-chip deck with the reordered netlist read 0.0041, 0.6746, 0.2908 and 0.1681 mV in 203 to 210 s.
- agreement at the three corners (`signoff sim`, three runs at once, on the tree that moved it to the fixture): the transistors' in-phase reading was 0.974404, 0.979885 and 0.92470 V at tt, slow_cold and fast_hot. The whole-chip deck read 0.974463, 0.979979 and 0.924668 V in the 2-core CI run of 5045ed9. model_agree was 0.0078, 0.0081 and 0.0203 % against 0.0049, 0.0129 and 0.0219 %, in 116 to 124 s a run against 267 s.
