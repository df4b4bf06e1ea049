# Time step of the tester's stairs

The quadrature and surface benches step 64 and 288 forced DC points through one transient, 40 us a point. At tt one tester pass took 80 s with the first channel's circuit and 78 s with the PHASE and QGAIN trims in place, about 70 and 60 accepted time points a stair. Most of them follow each stair's edge, where every breakpoint restarts the step at about 1 ns, and the rest come from the settling of the I/V amplifiers.

What was tried, each on one tester pass at tt:

| change | time points | result |
|---|---|---|
| hold 100 us, 40 us or 25 us, edge 10 us, 2 us or 10 ns | unchanged | 25 us leaves 0.1 to 0.2 mV of settling, 40 us reads within 2 uV of 100 us |
| trtol 40 | unchanged | no effect |
| KLU | | stopped after 12 minutes, against 80 s with the default solver |
| reltol 1e-3 in the stair decks | halved | points within 20 uV of reltol 1e-4 |
| chgtol 1e-12 | a fifth | 'timestep too small' at 8 us, and at 740 us when set after start-up |
| raised-cosine edges without breakpoints | fewer | 'timestep too small' at the wrap step |
| supply-ramp clock as a triangle instead of 1 ns pulses | 900 fewer | 'timestep too small' in the start-up of the whole-channel bench at tt |
| stair tick as a triangle (breakpoints only at the ends of each edge, no 1 ns fall) | 2032 up to 730 us, where it stopped | 'timestep too small' at 730 us at tt in the V/I's Vbe/R loop device, with a step ceiling of 20 us, 10 us (in a shaper core device) and 5 us |
| supply-ramp clock edges of 20 ns instead of 1 ns (start-up to 100 us only, 20 samples at tt) | 1613 to about 1435 up to 100 us | 'timestep too small' in 2 of 20 samples |
| supply-ramp clock every 400 ns instead of 200 ns (same runs) | 1613 to about 1160 up to 100 us | 'timestep too small' in 1 of 20 samples |

The stair decks therefore run with reltol 1e-3, 40 us a point and 2 us edges, and keep the 1 ns clock pulses through the supply ramp. KLU stays off, because it made the stair transient far slower.

On the machine of the later runs one tester pass at tt took 148 s alone and about 300 s with eight passes at once (rusage: 4678 accepted time points, 13344 iterations, 10854 equations; 67 % of the time in device loading, 18 % in factoring). The first 10 us of supply ramp hold a third of the points.

## Later attempts

Each a scratch run on one tester pass at tt without mismatch unless said (decks not committed), on the machine of the CI run of 5040412:

| change | result |
|---|---|
| DC sweep of the 64 points on the DC fixture (luzquad_core, chop driven), substeps between points | the first point needs ngspice's own operating-point search, which fails at slow_cold from scratch and failed at tt without mismatch; with rshunt 1e10 instead of 1e12 it converged at tt in 1750 iterations, then a point in the sweep fell back to gmin stepping; at slow_cold it failed |
| the same, with the node voltages at the end of a start-up transient as nodesets | the operating point still fell back to gmin stepping, with KLU too ('singular matrix' at string taps behind open switches); the nodeset run took minutes |
| one DC sweep with the supply stepped from 0 to VDD first, every bench source scaled with it | failed at 0.1 V of supply in the V/I's QC, at tt and slow_cold |
| serpentine point order (no wrap step between stairs), raised-cosine edges without breakpoints, reltol 1e-3 | 3742 time points against 4612, the same 13262 iterations |
| the same at the configuration's reltol 1e-4 | 6775 time points, 303 s |
| trtol 40 | no change at all: with XSPICE devices in the circuit ngspice sets trtol to 1 ('Reducing trtol to 1 for xspice A devices'); `set xtrtol=7` restores 7, and the start-up then stopped at 7.5 us in QC |
| start-up to 100 us alone at reltol 1e-4, with the ramp clock | 2264 time points, 8289 iterations, 88 s |
| stairs restarted with 'uic' from the node voltages (wrnodev) that a start-up to 100 us wrote, reltol 1e-3 | 9180 iterations against 13344; the 64 points within 0.6 uV of the single run's |
| the same restart with chgtol 1e-13 or 1e-12 | 8133 iterations, within 5.4 uV; 6809 iterations, within 50 uV |
| 'uic' restart from the tester pass's last state (chop state 1, input at minus full scale) | stopped at its first time point in QC at tt; sample 2 at slow_cold and sample 7 at fast_hot ran |
| 'uic' restart from a start-up to 99 us at reltol 1e-3 (slow_cold sample 2 and fast_hot sample 7 at 27 C) | both stopped at their first time point in QC; .ic lines on the devices' inner nodes are refused by ngspice ('IC on non-existent node') |
| the state written at 99 us with `stop when`, `wrnodev`, `delete all` and `resume` in one run | the resumed run stopped at 740 us in QC at reltol 1e-3 at tt, where the run without the stop completes |
| restart from the 99 us state with .ic lines and no 'uic' (ngspice solves with every node held, then lets go); start-up run plus both passes, 3 samples | slow_cold sample 2 read the single run's figures (quadrature error 0.119268 against 0.119267 degree) in 20622 iterations against about 26700; at tt and at fast_hot sample 7 the held solve fell back to gmin stepping, which took minutes for 149 iterations, more than the restart saves |
| the held restart at tt with itl1 1000 instead of 100, so that the held solve does not fall back to gmin stepping | not through its operating point after 10 minutes: each iteration of the held solve costs far more than one of the transient |
| channel bench with a 1 us step ceiling instead of 200 ns (at mid codes) | error_pct 0.255 % against 0.244 %, gain within 20 uV, collector-emitter range within 5 uV, 428 s against 531 s |
| stair tick with a fall as long as its edge, so that no two breakpoints sit 1 ns apart at a stair's end (scratch run of the tester pass at tt on 02bb587, two runs at once) | 4036 time points and 12417 iterations against 4611 and 13483, 147 s against 157 s; the 64 points within 13 uV; not taken, as the saving is 6 percent and every earlier change of the breakpoints met stops elsewhere |
| `set xtrtol=7` on that pass, with the changes listed in the note on the Vbe/R loop's start | each stopped at 7.52 us (5.04 us with RC ideal); the stop is a NaN solution, see that note |

So the whole-chip tester's pass stayed one transient from the supply ramp. Every attempt that cut its time points further stopped on 'timestep too small', ngspice naming QC, the V/I's Vbe/R loop device; such a stop is a NaN solution and the named device only the first to fail its convergence test (note on the start of that loop). The one reproduced since came where the tail nodes, pushed up at power-up, snapped down; with the fix tried there (note on the tail nodes at power-up, since withdrawn) the looser step control completed the pass but read its points up to 180 uV off, and the supply ramp without its clock still stopped, at 2.3 us. The channel bench takes a 1 us step ceiling, and the channel and offset benches read two reference cycles (one of each chop state) instead of four. In the CI run of 19dcf2b, with the step ceiling and four channel cycles, no tester pass stopped, and the channel bench still ran out of its 15 minutes at slow_cold with eight runs at once; the two-cycle channel run is shorter by 400 us of its 1010.

The tester's pass now runs on the core alone, from its operating point (note on the tester's fixture).
