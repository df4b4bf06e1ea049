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
