# Start of the V/I's Vbe/R loop

## What failed

The V/I's constant tail current comes from a Vbe/R loop: QC takes a PTAT current on its collector NQC, the follower MNF puts QC's Vbe across RC, and MPGC mirrors the current into the tails. In the CI run of a782287, 2 of the 60 quadrature runs stopped on 'timestep too small' in QC (slow_cold sample 14 in the supply ramp at 3.3 us, fast_hot sample 15 at the tester's REF edge). A 1 pF cap_cmim from NQC to VSS was then added. The next CI run stopped in another sample (tt sample 18) in the same device, at 5.04 us, and a tester pass at tt without mismatch stopped there at 730 us when the stair breakpoints were thinned.

## Cause

Through the supply ramp the PMOS that feeds NQC stays off until VDD is past about 1.7 V, so NQC sat at 30 mV on the capacitor to VSS with QC's base at 0 V and the loop unstarted, while the V/I's bias was already coming up. The loop then started late and fast, and the solver lost QC in that step (runs of tt sample 18 to 8 us, saving the loop's nodes).

## Fix

The 1 pF now goes from NQC to VDD. NQC rises with the supply, MNF turns on as soon as VDD passes its threshold, and the loop comes up with the bias instead of after it. For the loop's dynamics the capacitor still sits on NQC against an AC ground, and the operating point is unchanged. With it, tt sample 18, slow_cold sample 14 and fast_hot sample 15 completed both passes of the quadrature bench.

That was not enough. The next CI run (on 7fd98a5) stopped in 3 of the 20 slow_cold samples (7, 13 and 16), again in QC during the start-up, between 3.1 and 8.1 us, with NB near 0.2 V and no fast change on any of the loop's nodes. The run of sample 7 to 4 us completes when RC, the 280 um rppd from NB to VSS, is replaced by an ideal 70 kohm resistor, or when 200 fF is added from NB to VSS, and still stops with QC's self-heating switched on. NB now has a 200 fF cap_cmim to VSS. It puts a pole near 160 MHz at the follower's source, far above the loop's crossover. With it, slow_cold samples 7, 13 and 16 and tt sample 18 complete both passes of the quadrature bench. Note that any added device moves the mismatch draws of every later instance, so a sample number names a different part after each netlist change.

It is still not enough. In the CI run of 5040412, whose only circuit change was elsewhere (the cascode chain's collector offset from an npn13G2 diode, since withdrawn), the tester passes of fast_hot sample 7 and slow_cold sample 2 stopped in QC at 4.3 and 8.1 us of the supply ramp, both at 27 C and 3.3 V on their process. The fault is a start-up of this loop that fails in some mismatch draws; the runs so far point at QC with the rppd RC while NB sits near 0.2 V, and no fix that holds over every draw has been found. It is listed as an open item.

Lead for the fix: the stair decks (quadrature and surface) relax reltol to 1e-3 for the whole transient, start-up included, while every other bench runs at the configuration's 1e-4. The two stopped passes of the CI run of 5040412, each rerun alone to 12 us on the same netlist and seed, stop again at 1e-3 (4.3 and 8.1 us, in QC) and complete at 1e-4. An `option reltol=1e-3` given between `stop` and `resume` after the start-up does not change the running transient's tolerance (a run to 400 us takes 3488 time points against 3512 at 1e-4 throughout), so the relaxed tolerance can't be limited to the stairs that way; a stair deck at 1e-4 throughout costs about twice the time points in the stairs. Not changed yet.

## What the benches do now

The quadrature and surface benches run again at the configuration's reltol 1e-4 a transient that stopped on 'timestep too small' at their own 1e-3, and say so in the command's log (luzquad.trimmed). On the netlist and seed of the CI run of 5040412, the tester pass of fast_hot sample 7 stopped at 4.33 us at 1e-3 and completed at 1e-4, giving the codes that the current netlist's sample 7 gets in one run (INDEX 17, PHASE 45, QUAD 15, QGAIN 16). A stopped pass costs about twice a plain one. signoff voids a run in which any ngspice error was printed, so the rerun gives the figure for the record but not the row; since 2f602ef the quadrature deck runs at reltol 1e-4 from the start, and only the surface, which has no mismatch draws, still runs at 1e-3 (note on the stair decks' time points).

Runs of this session point at QC again and again: in the supply ramp the stop of fast_hot sample 7 comes at a smooth point (VDD 1.43 V, NB 0.50 V rising at 0.3 V/us, NQC 50 mV below VDD, no fast change on any of the loop's nodes over the last 2 us), and every cheaper stepping of the tester's pass (note on the time step of the tester's stairs) stopped in QC first. The loop itself is not mended: the stop is in the simulator's Newton iteration on the kit's VBIC model at that bias, and no change to the circuit that holds over every draw has been found.

## What the stops are

A stop that ngspice reports as 'trouble with ... xqc' is not, by itself, a fault of QC. Scratch runs on the tester pass at tt without mismatch with `set xtrtol=7` (which stops at 7.523 us of the supply ramp, every time, in about a minute), on the circuit of 02bb587:

| change to that run | where it stopped |
|---|---|
| none | 7.52312 us, 'trouble with' QC |
| itl4 3, or itl4 50 | the same time point, the same 4803 iterations |
| QC's quasi-saturation off (a copy of the kit's card with rci 0, or with qco and gamm 0) | the same time point |
| 1 GOhm to VSS from each of 92 nodes of the strings' switch trees | 7.52309 us |
| cshunt 1e-17 or 1e-16 F on every node, or rshunt 1e10 | 7.5203 to 7.5232 us |
| no XSPICE devices (the logic and its bridges left out, chop held), so trtol is ngspice's 7 | 7.52312 us |
| RC, QC's 280 um rppd, as an ideal 72.4 kOhm resistor | 5.04 us, 'trouble with' a shaper core HBT (x106) |

With `set ngdebug` ngspice shows the solution of the failed step as NaN at every node. Runs with the processor's floating-point traps unmasked (a preloaded scratch library, not committed) found no overflow and no division by zero anywhere in the run, while invalid operations (comparisons on NaN, logarithms of negative numbers inside the kit's compiled PSP103 and R3_CMC models) occur all through runs that complete, so they do not point at the one that ends this run. The device that ngspice names is the first whose convergence test fails on an all-NaN solution; the iteration counts do not change with itl4, so the step is not lost to a slow Newton iteration. The source of the NaN was not found. What the note above and the note on the tester's stairs call a stop in QC is this kind of stop; whether the capacitors added on NQC and NB mend a cause in QC or only move the runs' time points is not shown by these runs.
