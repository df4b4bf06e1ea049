# Tail nodes pushed up at power-up

## What failed

The tester pass at tt without mismatch, run with `set xtrtol=7` as a scratch test of a looser step control, stopped on 'timestep too small' at 7.52 us of the 10 us supply ramp, with a solution that was NaN at every node (note on the Vbe/R loop's start). A save of every node over 7.2 to 7.7 us of the same pass at the benches' own settings showed what happens there: the four tail nodes TSA, TSB, TCA and TCB sat at 2.13 V with VDD at 2.44 V, and fell to 0.36 V in about 200 ns at up to 70 V/us, while the Q gain trim's copy nodes moved at up to 140 V/us. The benches' own step control followed that fall with steps of 0.5 ns; the looser one stepped into it and did not recover.

## Cause

Each tail node took the V/I's constant subtraction current from PMOS sources (MSUB, MSUBC) biased from the Vbe/R loop, which runs from about 1.7 V of supply, and gave the tail current to NMOS copies of the V/I's pair outputs, which conduct only once the PMOS pair has its headroom, near 2.45 V at tt. Between the two, nothing sank the subtraction current: it pulled the tail nodes up to about 0.3 V below VDD, where the core HBTs' emitters stood about 1.2 V above their bases (the ramp's common mode was 0.9 V at that point of the ramp). On the chip that is a reverse emitter-base bias on every core device at each power-up, larger with a slower supply and at slow_cold, and the snap when the copies turn on.

## Fix tried

In b467799 the subtraction current entered at the source of each copy's NMOS cascode (ZTSA and ZTSB in the V/I, SCA and SCB, new ports of the Q gain trim, for the cosine tails), not at the tail node. Its only path to VSS is the copy itself: while the copy is off, the node under the cascode rises, the PMOS cascodes run out of headroom and the NMOS cascode stays off, so the tail node is left to the cores and is not pushed. In operation the cascode carries the same net current as before, so the DC point is unchanged apart from the subtraction sources' drain voltage, now the cascode's source at about 0.4 V: the V/I block bench (`signoff sim` of vi_dc at each corner, against the same bench on 99bbb7a) reads tail currents 1.1, 2.3 and 0.5 percent higher at tt, slow_cold and fast_hot (the bench holds the tail nodes at 1.2 V; the cause of the rise was not analysed further), the V/I's INL 0.060, 0.076 and 0.016 percent against 0.063, 0.083 and 0.014 percent at tt, slow_cold and fast_hot, and the cosine tail against the sine tail -0.052 percent against -0.038 percent at tt. The quadrature bench at tt without mismatch read a quadrature error of 0.0121 deg (0.0124 deg before), Q/I ratio 1.00033 (1.00002), DC-shape THD 0.116 and 0.167 percent (0.115 and 0.166) and 0.022 percent at the pins (0.023). No device was added, so the mismatch draws of the samples are those of before.

With the fix the same scratch pass with `set xtrtol=7` completes, both to 20 us and over the whole 2.66 ms. It reads its 64 points up to 180 uV from the benches' own setting, for 26 percent fewer iterations, so the benches keep trtol as ngspice sets it with XSPICE devices in the circuit. A save of every node through the supply ramp without the ramp clock, with a 20 ns step ceiling, still shows fast steps where the chopper's gates settle their state (2.5, 2.9 and 5.1 us), where the V/I's start-up devices fire (3.7 us) and where the Q gain trim's copies turn on (7.3 to 7.5 us); without the ramp clock the pass stopped at 2.3 us, so the clock stays.

## Row

The start-up bench records the tail nodes and the ladder taps that are the core HBTs' bases, and prints the largest emitter-over-base voltage of any core device from the supply ramp through the first two ramp wraps (reverse_eb_v; the kit's safe-operating check of npn13G2 stops at 1.6 V). A row holding it below 1 V was added with the fix and taken out with it, to come back with a fix that holds. `signoff sim` of the start-up bench at tt, slow_cold and fast_hot read 1.34, 1.44 and 1.15 V on 99bbb7a's circuit (the bench and its post-processing copied onto it), the circuit in the tree now, and 33 uV, 31 uV and 0.30 V with the fix of b467799; the 0.30 V at fast_hot comes at a ramp wrap, where the cosine ladder's taps jump faster than its tail node follows. Start-up time is unchanged: 10.05, 10.09 and 10.03 us.

## Withdrawn

In the CI run of 45f0c7e (fresh clone, started and then ended after 26 minutes, because it could not finish in time), 3 of the first 12 tester passes at tt (samples 9, 12 and 13) stopped on 'timestep too small' at the stair decks' reltol 1e-3, two of them at 4.9 us of the supply ramp and one at 1.38 ms in the stairs, and ran again at 1e-4; in the CI run of 19dcf2b, on the circuit without the fix, none of the 126 passes did. A save of every node through the ramp with the fix had shown a new fast step near 4.1 us: the node under each cascode, which now has no path while the copy is off, charges up quickly when the subtraction sources turn on. Each stopped pass costs about twice a plain one, which would have taken the CI run past its time limit, so the fix was withdrawn in the next commit and the circuit is again that of 99bbb7a. The reverse bias stays a fault of the design, listed in signoff/pending with its figures (startup_reverse_bias), for a fix that also keeps the start-up smooth, for example a path for the subtraction current while the copies are off.

## Second fix tried

A clamp from each tail node to the ramp pins, which set the core HBTs' bases: for each of TSA, TSB, TCA and TCB two diode-connected low-voltage NMOS (W/L 2/0.5 um, gate and drain on the tail node, the other end on RAMPP or RAMPN, bulk on VSS). In operation the tail node is the lower end, so each clamp sits at a gate-source voltage of zero; while the tail is pushed up it conducts once the tail stands a threshold above the lower ramp pin. Scratch run on aa1cadb's tree with the eight devices added to luzquad_core_open (not committed), `signoff sim` of the start-up bench, one corner at a time:

| corner | reverse_eb_v | start-up |
|---|---|---|
| tt | 0.529 V (1.34 V without the clamps) | 10.05 us, as before |
| slow_cold | 0.617 V (1.44 V) | 10.09 us, as before |
| fast_hot | not read | no figure: the collector common-mode nodes of both shapers (cms, cmc) and the output stages' ground common modes were still outside the 1 % band at the end of the 210 us record, where without the clamps they settle by 10.1 us |

So the clamps disturb the channel at fast_hot. The cause was not separated: either their off-state leakage (low-voltage NMOS on the fast corner at 125 C, up to about 1.1 V across them in operation) or conduction at each ramp wrap, where the ladder's taps jump faster than the tail follows (the 0.30 V of the first fix came there). Six tester passes at tt (mismatch samples 1 to 6, reltol 1e-3) ran with the clamps before that run was ended, and none stopped. Not taken (attempt 2). A clamp for the next attempt needs a far smaller leakage at fast_hot and must stay off through a wrap, for example a thick-oxide device referred to the ladder's common mode rather than to the pins.

## Third fix tried

The same eight clamps as thick-oxide NMOS (sg13_hv_nmos), whose off-state leakage at 125 C is far below that of the low-voltage device. Scratch runs on aa1cadb's tree (not committed), `signoff sim`, up to nine runs at once:

| clamp | corner | reverse_eb_v | start-up |
|---|---|---|---|
| W/L 2/0.5 um | tt | 0.979 V | 10.05 us |
| W/L 2/0.5 um | slow_cold | 1.071 V | 10.09 us |
| W/L 2/0.5 um | fast_hot | 0.839 V | 10.03 us, settled as without clamps |
| W/L 10/0.5 um | slow_cold | 1.009 V | 10.09 us |
| W/L 10/0.5 um | fast_hot | 0.728 V | 10.03 us |

With the 10/0.5 um clamps the shaper bench at fast_hot read THD 0.104 / 0.173 % (sine / cosine, 1 kHz) and 0.348 / 0.303 % (10 kHz), the same as the CI run of aa1cadb to the third digit, and the quadrature bench at tt over 12 mismatch samples ran all 24 tester passes at reltol 1e-3 without a stop. Without mismatch its figures equal those of the CI run to six digits (quadrature error 0.0124063 against 0.0124065 deg). With mismatch the samples are other draws, because eight devices were added: worst quadrature error 0.100 deg, pins 0.39 %, DC-shape THD of the cosine up to 2.32 % (12 samples), so those figures can't be set beside the CI run sample by sample.

The thick-oxide threshold at slow_cold, raised by the body effect with the source at the ramp pin, leaves 1.01 V, just over the 1 V aim (the kit's npn13G2 safe-operating check is 1.6 V). Not in the tree (attempt 3): taking it needs the clamps as a leaf cell with its schematic and symbol, a row for reverse_eb_v, and a whole CI run over the new mismatch draws, which did not fit in the time left.

