# DC operating point of the whole core at slow_cold

At slow_cold the DC benches (quadrature, surface) and the loop bench found no operating point once the pickup input was off zero, so inlf_i, inlf_q, quad, pm_dm and pm_aux had no figure at that corner in the first CI run.

## What the runs showed

The runs were scratch decks on the DC fixture at slow_cold without mismatch (not committed), one `op`, `dc` or transient each, with the ramp at a fixed point.

- The point is hard to find, not hard to hold. With the solution at zero input given as a nodeset, `op` at 1 mV converges in one pass. Without it 1 mV already fails, and which points converge is erratic: 3.1 V converges and 3.2 V fails, a ramp common mode of 1.4 V converges and 1.05 V fails, and swapping the pickup's voltage source for a B source rescued one point and not another. With typical MOS models, at 27 C, or at 3.3 V the same points converge.
- There is no second state. A 20 us and a 100 us supply ramp with full-scale DC input both end on the point that a slow input ramp from zero reaches (Q output 2.009 V), and a transient started from the state described below returns to that point within 2 us.
- Gmin stepping solves a chain of circuits with every node shunted to ground. At 1e-7 S the solution is an unstarted circuit: I/V amplifier inputs at 0.45 V, outputs at 0 V, input pairs off, cores saturated. Below 5e-8 S no solution was found, because the next step is the circuit's start-up, which Newton can't follow. Source stepping scales the supplies while the bench's B-source pins (ramp, pickup) stay at full value, which is no better.
- The start-up transient that ngspice falls back on also stopped, on 'timestep too small' in a core npn13G2: at slow_cold, and at fast_hot from a step supply. During a supply ramp with full-scale input, the emitter node of one core rose to 2.5 V against bases at 1.4 V between VDD 2.2 and 2.7 V. The subtracted 20 uA of the V/I converter comes up before the quad's outputs do, so for a while a tail gets more current pushed in than pulled out, and nothing held it below the supply. The node then fell by 1.7 V in about 100 ns as the quad took over, which is the step that the solver could not follow.
- A `dc` sweep fails at slow_cold even where `op` succeeds: at zero input, and even when its first point is given the exact solution (written by `wrnodev` from a converged `op`) as nodesets, with itl2 at 400. With the I/V amplifiers replaced by sources at their inputs the same sweep converges. The cause inside ngspice's DC sweep was not found.

## Fix

The circuit gets a tail clamp. In shaper_cascode, one hv PMOS per tail (10u/2u, body at source, drain to VSS) has its gate on the middle tap of its ladder (ST2 for the sine tails, CT2 for the cosine tails). A tail can then rise only about a threshold above its bases, which bounds the emitter-base reverse bias at power-up and under overload. In normal operation the clamp is off by Vbe plus a threshold: it carries 0.2 pA at fast_hot and under 1e-21 A at slow_cold, and the outputs at full scale match the circuit without it to 0.1 uV at tt and fast_hot.

The quadrature and surface benches no longer use DC analyses. Each starts the circuit from a 20 us supply ramp, as the start-up bench does, and then steps the forced points (ramp point, input level, chop state) in the same transient, 100 us a point with 10 us edges, reading each point at the end of its stair. At tt the stepped points agree with a DC sweep of the same points to 8 uV at 1.9 V. Over the 20 mismatch samples at slow_cold every run completes. A start-up by ngspice's transient operating point at full supply (`optran`) was tried first: with the clamp it completed at all three corners without mismatch, but it stopped in 3 of the 20 samples at slow_cold, and a DC sweep after it still had to find its own first point. The stair instrument computes every output from time alone: an earlier version passed the stair index through nodes, and the forced point then jumped within a Newton iteration at every change of input level, which stopped the transient on 'timestep too small'.

The quadrature bench now takes 32 points a period instead of 64, to keep the mismatch run within the CI time.

The whole-channel benches (channel, offset, supply) start from a 10 us supply ramp as well. With the clamp in place, the channel bench's operating point at full supply at t = 0 no longer converged at slow_cold in the first CI run of this change, so func had no figure there. Every measurement window of these benches opens at 110 us or later, 100 us after the start-up bench's 1 percent settling (10.3 us at slow_cold). In the next CI run the start-up itself stopped on 'timestep too small' near 4.4 us in 2 of the 20 offset samples at tt and in the planted fault's channel run, with the 200 ns step limit of these benches. A clock source now puts a time point every 200 ns through the ramp only; the failing offset sample and the fault's channel run then pass the start-up, as does the sample with a 20 ns step limit.

The loop bench kept ngspice's normal operating point, because its breakers of the time (1 GH in series, 1 F to the injection) would have been open and shorted in a start-up transient. With the clamp its operating point converges at slow_cold. Since the trim cells were added it no longer did; the note on the operating point of the loop bench at slow_cold has what was done then.

## Left as found

An operating point of vi_converter alone at slow_cold, with its four tails held at 0.85 V (a scratch run, not a committed bench), gives a quiescent tail current of 13.6 uA against 11.7 uA of signal at full scale, so at a full-scale DC input one core of each shaper runs at 1.9 uA. I0 follows IPTAT, which is PTAT over rppd, while the V/I transconductance is held constant. The channel still meets func there, but by the same ratio the cores would cut off at about 0.58 V peak at that corner, against the 0.83 V of the plan review. This is an estimate from the one operating point.
