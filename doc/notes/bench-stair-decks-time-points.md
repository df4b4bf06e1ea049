# Time points of the stair decks

The quadrature and surface benches step their forced DC points in one transient from the supply ramp (note on the time step of the tester's stairs). A tester pass at tt without mismatch takes 4611 accepted time points and 13483 Newton iterations. Of the points, 1563 fall in the 10 us supply ramp, where the fixture's ramp clock puts a 1 ns pulse every 200 ns, and 3019 in the 64 stairs, 47 a stair. Each stair spends about 20 of them on its 2 us edge and the first steps after it, because the tick's 1 ns fall ahead of every edge cuts the time step to 0.1 ns and the step then grows back by a factor of 2 a point.

## Loosenings

The stair decks loosen the step control in their own text, one loosening a line:

| line | effect |
|---|---|
| `.options reltol=1e-3` | surface deck only: Newton tolerance relaxed for the whole run |
| `.param clock_spacing=100n` | surface deck only: the ramp clock becomes a trapezoid with corners 100 ns apart, without 1 ns steps |
| `.param stair_triangle=1` | taken out of the fixture and the stairs instrument since no deck set it: the stairs' tick became a triangle with corners at both ends of each edge alone |

The fixture's defaults (`clock_spacing=0`, and `stair_triangle=0` while it existed) select the old clock and tick through `.if`, so the fixture benches get exactly the decks they had. A pulse whose times come from parameters instead of the old literal line moved the tester pass at tt from 4611 to 4610 time points, because ngspice prints the times and parses them again.

A stair deck that stops on 'timestep too small' runs again without every one of these lines, that is with the fixture's own clock and tick at the configuration's reltol (luzquad.trimmed). The command's log names the lines it left out, the rerun's log is NAME_strict.log, and the bench prints `strict_reruns`. The rerun costs about twice a plain pass: the tester pass at tt took 7223 time points and 21139 iterations that way (build/scratch/levers/c7). The rerun gives the run's figures for the record, but it does not save the run for sign-off: signoff voids a run in which any ngspice error was printed, so a stopped pass still fails its row (seen in the record below).

## What each change saved

Each is a scratch run of the tester pass at tt without mismatch at mid codes, on the benches of da966eb with the change given as extra deck lines, the triangle tick through an `.if` in the stairs and xtrtol as a `set` line in the control block (build/scratch/levers/NAME). The codes are those that the pass chooses, and the last column is the largest move of the 64 points against the pass without the change. The CI run of b09cc4c was using the other cores at the time, so the CPU seconds are only a guide.

| change (run) | time points | in the ramp | a stair | iterations | CPU s | codes | points moved |
|---|---|---|---|---|---|---|---|
| none (v0f) | 4611 | 1563 | 47.2 | 13483 | 102 | 16 32 16 16 | |
| ramp clock with 100 ns corners (bf) | 3965 | 916 | 47.2 | 11879 | 123 | same | 0.33 uV |
| tick as a triangle (af) | 3680 | 1563 | 32.6 | 11563 | 115 | same | 6.2 uV |
| both (abf) | 3058 | 916 | 33.0 | 10032 | 81 | same | 6.2 uV |
| `set xtrtol=7` (c7) | stopped at 7.52 us | | | | | | |
| `set xtrtol=3` (c3) | stopped at 2.88 us | | | | | | |

The 20 mismatch samples of the quadrature bench at tt, as means over the samples:

| run | tester pass points | iterations | CPU s | evaluation points | iterations | CPU s | stops |
|---|---|---|---|---|---|---|---|
| 64-stair evaluation, CI run of b09cc4c | 4675 | 13605 | 123 | 4682 | 13587 | 121 | 0 |
| 32-stair evaluation, 344ab53 (q32_tt20) | 4675 | 13605 | 131 | 3221 | 10095 | 95 | 0 |
| ramp clock with 100 ns corners, da966eb (qb_tt20) | 4031 | 12110 | 116 | 2578 | 8620 | 81 | 0 |

The surface bench with the ramp clock of da966eb (build/scratch/sb_tt and sb_corners) completed at tt, slow_cold and fast_hot with no rerun, and read inlf_i_pct and inlf_q_pct of the CI run of b09cc4c to the last printed digit at every corner. Its surface deck took 12437, 12941 and 11901 time points against 13083, 13584 and 12521, and 31969, 33852 and 28721 iterations against 33573, 35354 and 29961.

The 32-stair evaluation kept every code, and moved no figure by more than 3.1e-5 degree (error_deg), 1e-6 of ratio and 5e-5 percent (thd_sin_dc_pct) against the 64 stairs. The ramp clock then kept every code and moved no figure by more than 2.8e-6 degree and 1.9e-5 percent, with no rerun. Both are far below the finest trim step (PHASE, 0.096 degree).

## Tick without its 1 ns fall

The stairs' tick was tried as a triangle whose corners are the ends of each edge alone, selected in the stairs by `.if` so that the other benches kept their tick. It saved 14 points a stair. Over the 20 samples of the quadrature bench at tt it stopped nowhere, kept every code and moved no figure by more than 8.1e-5 degree and 9.7e-5 percent, with the tester pass at 11895 iterations and the evaluation at 9282 (build/scratch/qa_tt20, 19 samples read, the run stopped there), or 10405 and 7804 together with the ramp clock (qab_tt20, all 20).

The surface bench at tt stopped with it, alone (build/scratch/sa_tt) and with the ramp clock (sab), at 3.94 ms. That is the start of the edge into stair 96, where the ramp wraps from its last point to its first and the input steps to the next level. Without the 1 ns fall the first step into that edge is 0.2 us instead of 0.1 ns. The rerun without the loosenings completed and read the surface's figures of the CI run of b09cc4c (inlf_i_pct 0.170597 against 0.170583), but it took 19994 time points and 410 s. The triangle tick stops the surface where the deck with the 1 ns fall does not, so the surface keeps the 1 ns fall. The quadrature deck, which stopped nowhere over its 20 samples at tt, was given the triangle next; the sections below tell why it has no loosening now. A tick that keeps a short first step into the wrap and level edges alone is untried.

## xtrtol

With XSPICE devices in the deck ngspice sets trtol to 1 unless `xtrtol` is set. At 7 the tester pass at tt stopped at 7.52 us of the supply ramp, as in earlier runs, and at 3 it stopped at 2.88 us, both in the V/I's QC, so neither is taken.

## Ramp clock in the quadrature deck

`make channel-mismatch` on ee75f77, whose quadrature deck had both the ramp clock and the triangle tick, (build/records/channel_clock100n) ran the whole channel after trim over 20 samples at tt, slow_cold and fast_hot. The tester pass of fast_hot sample 12 stopped with 'timestep too small' at 4.18 us of the supply ramp, ngspice naming the V/I's QC; the rerun without the loosenings completed (error_pct 0.203 %), but signoff voided the run, and the row with it. That pass is the same deck and draw as the quadrature bench's tester pass of that sample, so CI would have stopped there too.

The deck of that pass was run again in a scratch folder with one loosening left out at a time:

| loosenings kept | result | time points |
|---|---|---|
| reltol 1e-3, ramp clock, triangle tick | stopped at 4.178 us | 375 |
| reltol 1e-3, ramp clock | stopped at 4.178 us | 375 |
| reltol 1e-3, triangle tick | completed | 3846 |
| reltol 1e-3 | completed | 4754 |

The ramp clock with 100 ns corners makes that stop, and the triangle tick does not, so the quadrature deck was given the triangle tick alone. The surface deck keeps the ramp clock: it runs without mismatch, and completed with it at all three corners.

## Reltol 1e-3 on the circuit of the tree

`make channel-mismatch` on dfbc457, with the triangle tick alone, then stopped in the tester pass of tt sample 15, at 5.08568 us of the supply ramp, ngspice naming a core HBT (x106 of shaper_core). Its rerun without the loosenings completed (codes 16, 19, 16, 17; error_pct 0.311 %), and signoff voided that run as well. The CI run of 845226e, whose quadrature deck kept the fixture's clock and tick and only reltol 1e-3, stopped in the same pass at the same time and device: the tick acts from the first stair at 100 us, so the two decks are the same through the ramp. The stop comes with reltol 1e-3 on this circuit in that draw, and the ramp clock only moves it to another draw. The run of each sample is deterministic, so a deck that has stopped in one draw stops there in every CI run. Every stop of a stair deck seen so far came in the supply ramp at reltol 1e-3; no run at the configuration's reltol 1e-4 has stopped, neither a rerun of a stopped pass nor a fixture bench (channel, offset, start-up, supply) in any sample.

One more attempt kept the ramp at the configuration's reltol and loosened only the stairs: `stop when time > 20u`, the transient, then `option reltol=1e-3`, `delete all` and `resume` in the control block. The tester pass of tt sample 15 completed that way, but with 6905 time points and 21391 iterations, about those of a pass at reltol 1e-4 throughout (7631 and 22407 for its rerun): ngspice 45 does not apply an option changed while an analysis is halted when it resumes. It is not taken.

The quadrature deck therefore loosens nothing: it runs at the configuration's reltol with the fixture's ramp clock and tick, and keeps the 32-stair evaluation. That costs more CPU than the passes at reltol 1e-3 that it replaces (note on the CPU of a CI run). The surface deck keeps reltol 1e-3 and the ramp clock: it has no mismatch samples, and its three runs complete.

