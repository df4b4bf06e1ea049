# CPU of a CI run

## How it was measured

Two runs of `.ci/run`, each on a fresh clone with an empty HOME and the shared folder beside it, on the same machine (8 cores, one thread a core) in one session on 2026-12-25, one after the other with nothing else running:

- before: b09cc4c, the circuit and benches of 3cc4b97 with `rusage all` at the end of every deck's control block (run from 04:40 UTC);
- after: 2f602ef, the tree of this note's figures (run from 03:38 UTC).

ngspice was called through a wrapper in a folder outside the project, ahead of it on PATH, that ran it under `/usr/bin/time` and appended the run's user and system seconds, its folder and its deck to a log. `tools/cpu_table.py --times LOG build/signoff/luzquad` then made the tables below from that log and the rusage block at the end of every ngspice log: CPU is user plus system time of each ngspice process, points are accepted time points, 'in supply ramp' counts the points of a run's record before 10 us, and iterations are Newton iterations. `.ci/run` prints its own totals: the wall time and the user and system time of every child of the test command and of each configuration.

## Totals

| | before (b09cc4c) | after (2f602ef) |
|---|---|---|
| `.ci/run`, whole test command | 2821 s wall, 322.9 core-minutes (user 19301.6 s, system 74.3 s) | 3698 s wall, 434.6 core-minutes (user 25986.6 s, system 89.2 s) |
| signoff/luzquad.toml | 2780 s wall, 321.5 core-minutes | 3658 s wall, 433.3 core-minutes |
| signoff/shaper_core.toml | 27 s wall, 1.1 core-minutes | 25 s wall, 1.0 core-minutes |
| ngspice runs in the table | 320.0 core-minutes, 174 runs, one loop run ended early with its CPU unknown | 431.5 core-minutes, 173 runs |
| verdicts | SIGNOFF OPEN (model, logic and flow rows), shaper_core SIGNOFF PASS | the same |

The run after costs 35 % more CPU than the run before, against a budget of 200 core-minutes and an aim of 175. The previous session measured the run before at 392.9 core-minutes (5158 s wall on 5 pinned cores, with other work on the other 3); that machine was not this one after a restart, so its figures are not compared here.

## Where the time goes

In the run before, the 60 mismatch samples of the quadrature bench took 213 of the 320 core-minutes (108 in tester passes, 105 in evaluations), the 20 offset samples 39, the surface 18, the channel with the planted fault's channel run 15, the shaper 8.5, start-up, supply and loop 14, and the nominal quadrature runs 11. Each of those runs starts from the supply ramp: a quadrature tester pass spent 1582 of its 4675 time points (34 %) in the first 10 us, an offset run 2266 of 3888 (58 %), a start-up run 2211 of 4045.

What changed, by the same table:

| runs | before: CPU s, points a run | after: CPU s, points a run | why |
|---|---|---|---|
| quadrature tester passes, 60 samples | 6488 s, 4622 to 4675 | 11401 s, 7464 to 7521 | reltol 1e-4 in place of 1e-3 (the deck stopped at tt sample 15 at 1e-3) |
| quadrature evaluations, 60 samples | 6292 s, 4052 to 4890 | 7520 s, 4054 to 5486 | 32 stairs in place of 64, at reltol 1e-4 |
| offset, 20 samples | 2364 s | 2158 s | the same deck on the changed circuit |
| tester passes of channel, shaper, surface and fault, 10 runs | 1007 s | 1734 s | reltol 1e-4 |
| surface evaluations | 768 s | 698 s | ramp clock with 100 ns corners |

The 32-stair evaluation alone saved about a third of an evaluation's points at reltol 1e-3 (note on the stair decks' time points), but at reltol 1e-4 a stair costs more points than at 1e-3, so the evaluations rose as well. Every other bench moved by a few percent.

## Table before (b09cc4c)

| bench | corner | run | runs | CPU s | core-min | points a run | in supply ramp | iterations a run |
|---|---|---|---|---|---|---|---|---|
| channel | fast_hot | evaluation | 1 | 144 | 2.4 | 4904 | 1577 | 18403 |
| channel | fast_hot | tester pass | 1 | 91 | 1.5 | 4536 | 1493 | 12878 |
| channel | slow_cold | evaluation | 1 | 199 | 3.3 | 6122 | 2502 | 24160 |
| channel | slow_cold | tester pass | 1 | 91 | 1.5 | 4476 | 1531 | 12989 |
| channel | tt | evaluation | 1 | 176 | 2.9 | 5782 | 2276 | 22479 |
| channel | tt | tester pass | 1 | 94 | 1.6 | 4611 | 1563 | 13483 |
| fault iq_return_at_ramp_pin: channel | tt | evaluation | 1 | 166 | 2.8 | 5792 | 2280 | 22564 |
| fault iq_return_at_ramp_pin: channel | tt | tester pass | 1 | 110 | 1.8 | 4594 | 1563 | 13305 |
| loop | fast_hot | evaluation | 1 | 64 | 1.1 | 0 | - | 8454 |
| loop | slow_cold | evaluation, ended early | 1 | 0 + 1 unknown | 0.0 + 1 unknown | - | - | - |
| loop | slow_cold | loop from start | 1 | 51 | 0.8 | 0 | - | 84 |
| loop | slow_cold | loop start | 1 | 51 | 0.9 | 1770 | - | 5606 |
| loop | tt | evaluation | 1 | 67 | 1.1 | 0 | - | 9048 |
| offset | tt samples | run | 20 | 2364 | 39.4 | 3888 | 2266 | 14887 |
| quadrature | fast_hot | evaluation | 1 | 83 | 1.4 | 3974 | 1259 | 10412 |
| quadrature | fast_hot | tester pass | 1 | 116 | 1.9 | 4536 | 1493 | 12878 |
| quadrature | fast_hot samples | evaluation | 20 | 1730 | 28.8 | 4052 | 1261 | 10598 |
| quadrature | fast_hot samples | tester pass | 20 | 2082 | 34.7 | 4632 | 1525 | 13197 |
| quadrature | slow_cold | evaluation | 1 | 114 | 1.9 | 4809 | 1631 | 14164 |
| quadrature | slow_cold | tester pass | 1 | 104 | 1.7 | 4476 | 1531 | 12989 |
| quadrature | slow_cold samples | evaluation | 20 | 2294 | 38.2 | 4890 | 1660 | 14386 |
| quadrature | slow_cold samples | tester pass | 20 | 2172 | 36.2 | 4622 | 1572 | 13459 |
| quadrature | tt | evaluation | 1 | 120 | 2.0 | 4611 | 1563 | 13483 |
| quadrature | tt | tester pass | 1 | 118 | 2.0 | 4611 | 1563 | 13483 |
| quadrature | tt samples | evaluation | 20 | 2268 | 37.8 | 4682 | 1586 | 13587 |
| quadrature | tt samples | tester pass | 20 | 2234 | 37.2 | 4675 | 1582 | 13605 |
| shaper | fast_hot | evaluation | 1 | 69 | 1.1 | 1192 | 64 | 4561 |
| shaper | fast_hot | tester pass | 1 | 98 | 1.6 | 4536 | 1493 | 12878 |
| shaper | slow_cold | evaluation | 1 | 73 | 1.2 | 1190 | 64 | 4813 |
| shaper | slow_cold | tester pass | 1 | 98 | 1.6 | 4476 | 1531 | 12989 |
| shaper | tt | evaluation | 1 | 78 | 1.3 | 1192 | 64 | 4950 |
| shaper | tt | tester pass | 1 | 103 | 1.7 | 4611 | 1563 | 13483 |
| startup | fast_hot | run | 1 | 101 | 1.7 | 3377 | 1566 | 11497 |
| startup | slow_cold | run | 1 | 134 | 2.2 | 4231 | 2392 | 15275 |
| startup | tt | run | 1 | 123 | 2.1 | 4045 | 2211 | 14609 |
| supply | tt | run | 1 | 135 | 2.3 | 3987 | - | 15340 |
| surface | fast_hot | evaluation | 1 | 227 | 3.8 | 12521 | 1259 | 29961 |
| surface | fast_hot | tester pass | 1 | 104 | 1.7 | 4536 | 1493 | 12878 |
| surface | slow_cold | evaluation | 1 | 272 | 4.5 | 13584 | 1631 | 35354 |
| surface | slow_cold | tester pass | 1 | 109 | 1.8 | 4476 | 1531 | 12989 |
| surface | tt | evaluation | 1 | 269 | 4.5 | 13083 | 1563 | 33573 |
| surface | tt | tester pass | 1 | 109 | 1.8 | 4611 | 1563 | 13483 |
| all | | | | 19203 + 1 unknown | 320.0 + 1 unknown | | | |

## Table after (2f602ef)

| bench | corner | run | runs | CPU s | core-min | points a run | in supply ramp | iterations a run |
|---|---|---|---|---|---|---|---|---|
| channel | fast_hot | evaluation | 1 | 168 | 2.8 | 4922 | 1585 | 18402 |
| channel | fast_hot | tester pass | 1 | 187 | 3.1 | 7460 | 2137 | 21797 |
| channel | slow_cold | evaluation | 1 | 232 | 3.9 | 6157 | 2522 | 24376 |
| channel | slow_cold | tester pass | 1 | 203 | 3.4 | 7149 | 2224 | 21114 |
| channel | tt | evaluation | 1 | 185 | 3.1 | 5785 | 2265 | 22455 |
| channel | tt | tester pass | 1 | 182 | 3.0 | 7278 | 2201 | 21489 |
| fault iq_return_at_ramp_pin: channel | tt | evaluation | 1 | 154 | 2.6 | 5794 | 2269 | 22570 |
| fault iq_return_at_ramp_pin: channel | tt | tester pass | 1 | 134 | 2.2 | 7237 | 2201 | 21256 |
| loop | fast_hot | evaluation | 1 | 63 | 1.1 | 0 | - | 8520 |
| loop | slow_cold | evaluation | 1 | 75 | 1.3 | 0 | - | 10356 |
| loop | tt | evaluation | 1 | 68 | 1.1 | 0 | - | 10194 |
| offset | tt samples | run | 20 | 2158 | 36.0 | 3883 | 2259 | 14866 |
| quadrature | fast_hot | evaluation | 1 | 80 | 1.3 | 3945 | 1574 | 11501 |
| quadrature | fast_hot | tester pass | 1 | 151 | 2.5 | 7460 | 2137 | 21797 |
| quadrature | fast_hot samples | evaluation | 20 | 1789 | 29.8 | 4054 | 1586 | 11762 |
| quadrature | fast_hot samples | tester pass | 20 | 3483 | 58.1 | 7521 | 2200 | 22119 |
| quadrature | slow_cold | evaluation | 1 | 130 | 2.2 | 5498 | 2405 | 17603 |
| quadrature | slow_cold | tester pass | 1 | 142 | 2.4 | 7149 | 2224 | 21114 |
| quadrature | slow_cold samples | evaluation | 20 | 2940 | 49.0 | 5486 | 2486 | 17583 |
| quadrature | slow_cold samples | tester pass | 20 | 3833 | 63.9 | 7464 | 2295 | 22075 |
| quadrature | tt | evaluation | 1 | 108 | 1.8 | 4912 | 2201 | 15452 |
| quadrature | tt | tester pass | 1 | 152 | 2.5 | 7278 | 2201 | 21489 |
| quadrature | tt samples | evaluation | 20 | 2791 | 46.5 | 5063 | 2263 | 16001 |
| quadrature | tt samples | tester pass | 20 | 4085 | 68.1 | 7514 | 2258 | 22116 |
| shaper | fast_hot | evaluation | 1 | 84 | 1.4 | 1193 | 64 | 4564 |
| shaper | fast_hot | tester pass | 1 | 197 | 3.3 | 7460 | 2137 | 21797 |
| shaper | slow_cold | evaluation | 1 | 82 | 1.4 | 1190 | 64 | 4942 |
| shaper | slow_cold | tester pass | 1 | 179 | 3.0 | 7149 | 2224 | 21114 |
| shaper | tt | evaluation | 1 | 96 | 1.6 | 1192 | 64 | 4940 |
| shaper | tt | tester pass | 1 | 209 | 3.5 | 7278 | 2201 | 21489 |
| startup | fast_hot | run | 1 | 81 | 1.3 | 3386 | 1573 | 11474 |
| startup | slow_cold | run | 1 | 111 | 1.8 | 4246 | 2405 | 15453 |
| startup | tt | run | 1 | 104 | 1.7 | 4037 | 2202 | 14476 |
| supply | tt | run | 1 | 110 | 1.8 | 3982 | - | 15287 |
| surface | fast_hot | evaluation | 1 | 202 | 3.4 | 12078 | 640 | 29321 |
| surface | fast_hot | tester pass | 1 | 150 | 2.5 | 7460 | 2137 | 21797 |
| surface | slow_cold | evaluation | 1 | 254 | 4.2 | 13310 | 1012 | 35026 |
| surface | slow_cold | tester pass | 1 | 145 | 2.4 | 7149 | 2224 | 21114 |
| surface | tt | evaluation | 1 | 242 | 4.0 | 12565 | 915 | 32190 |
| surface | tt | tester pass | 1 | 148 | 2.5 | 7278 | 2201 | 21489 |
| all | | | | 25888 | 431.5 | | | |

## Every row before and after

From spec/values.csv of the two runs; a range is the least and the greatest of the mismatch samples, or of the items of a row that takes several figures at one corner.

| row | corner | before | after |
|---|---|---|---|
| func_typ | tt | 0.2551 | 0.2542 |
| func | tt | 0.2551 | 0.2542 |
| func | slow_cold | 0.2534 | 0.2494 |
| func | fast_hot | 0.2113 | 0.2115 |
| thd_sin_1k | tt | 0.1204 | 0.1208 |
| thd_sin_1k | slow_cold | 0.1442 | 0.1296 |
| thd_sin_1k | fast_hot | 0.1043 | 0.1124 |
| thd_cos_1k | tt | 0.1798 | 0.1799 |
| thd_cos_1k | slow_cold | 0.1891 | 0.1825 |
| thd_cos_1k | fast_hot | 0.1729 | 0.1777 |
| thd_sin_10k | tt | 0.3501 | 0.3508 |
| thd_sin_10k | slow_cold | 0.3615 | 0.3571 |
| thd_sin_10k | fast_hot | 0.3483 | 0.3503 |
| thd_cos_10k | tt | 0.3152 | 0.3152 |
| thd_cos_10k | slow_cold | 0.329 | 0.3221 |
| thd_cos_10k | fast_hot | 0.3025 | 0.3073 |
| quad | tt | 0.006314 to 0.16 (20) | 0.006214 to 0.1604 (20) |
| quad | slow_cold | 0.0002788 to 0.1665 (20) | 0.0004091 to 0.1558 (20) |
| quad | fast_hot | 0.002097 to 0.2024 (20) | 0.009886 to 0.2102 (20) |
| quad_untrimmed | tt | 0.003944 to 1.84 (20) | 0.002622 to 1.84 (20) |
| quad_untrimmed | slow_cold | 0.007546 to 1.853 (20) | 0.006375 to 1.853 (20) |
| quad_untrimmed | fast_hot | 0.0171 to 1.845 (20) | 0.01839 to 1.845 (20) |
| inlf_i | tt | 0.1706 | 0.1712 |
| inlf_i | slow_cold | 0.2187 | 0.1945 |
| inlf_i | fast_hot | 0.1357 | 0.1506 |
| inlf_q | tt | 0.2011 | 0.2016 |
| inlf_q | slow_cold | 0.2456 | 0.2238 |
| inlf_q | fast_hot | 0.1705 | 0.1806 |
| offset_i | tt | 0.4014 to 6.658 (20) | 0.02844 to 2.452 (20) |
| offset_q | tt | 0.01502 to 3.603 (20) | 0.01887 to 1.272 (20) |
| pm_dm | tt | 72.66 to 72.66 (2) | 71.07 to 71.07 (2) |
| pm_dm | slow_cold | 73.64 to 73.64 (2) | 72.21 to 72.21 (2) |
| pm_dm | fast_hot | 71.2 | 69.41 to 69.41 (2) |
| pm_aux | tt | 68.45 to 97.34 (3) | 67.47 to 100.5 (3) |
| pm_aux | slow_cold | 69.79 to 98.5 (3) | 69.17 to 101.1 (3) |
| pm_aux | fast_hot | 66.89 to 96.22 (4) | 65.49 to 99.45 (4) |
| startup | tt | 10.05 | 10.06 |
| startup | slow_cold | 10 | 10.01 |
| startup | fast_hot | 10.02 | 10.03 |
| idd | tt | 1.281 | 1.281 |
| pins | tt | 0.06619 to 0.3147 (20) | 0.05957 to 0.3159 (20) |
| pins | slow_cold | 0.1006 to 0.4466 (20) | 0.08405 to 0.4212 (20) |
| pins | fast_hot | 0.01964 to 0.4888 (20) | 0.0508 to 0.4644 (20) |
| quad_drift | tt | 0 | 6.024e-07 |
| quad_drift | slow_cold | 0.0213 | 0.01115 |
| quad_drift | fast_hot | -0.01943 | -0.01224 |
| thd_sin_dc_mismatch | tt | 0.09702 to 0.421 (20) | 0.09736 to 0.4194 (20) |
| thd_sin_dc_mismatch | slow_cold | 0.1214 to 0.5846 (20) | 0.1281 to 0.6029 (20) |
| thd_sin_dc_mismatch | fast_hot | 0.1506 to 0.4829 (20) | 0.141 to 0.4662 (20) |
| thd_cos_dc_mismatch | tt | 0.1689 to 1.305 (20) | 0.1689 to 1.305 (20) |
| thd_cos_dc_mismatch | slow_cold | 0.1878 to 1.284 (20) | 0.1898 to 1.276 (20) |
| thd_cos_dc_mismatch | fast_hot | 0.1646 to 1.356 (20) | 0.1654 to 1.362 (20) |

The offset rows fell with the I/V amplifiers' larger input devices, and the worst phase margins by 0.6 to 1.8 degrees with them, while the input common-mode loop's margin (the highest item of pm_aux) rose by about 3 degrees (note on the offset of the I/V amplifiers). The worst figure of every other row moved by no more than 0.025 points.

Same draws (case W3 of the design review): per sample, the untrimmed quadrature error, sine phase, Q/I ratio and span error of the quadrature bench's tester passes moved by at most 0.0013 deg, 0.00035 deg, 0.00076 and 0.0015 percentage points between the two runs, over the 60 samples (a scratch script comparing each sample's command log), so each sample kept its mismatch draws. INDEX, PHASE and QUAD chose the same codes in every sample; QGAIN moved by one step in five samples (tt 13 and 17, fast_hot 13, 17 and 18), where the Q/I ratio sits near a code boundary and the wider feedback resistors of the I/V amplifiers moved it, which moved those samples' error at the pins by up to 0.27 points (fast_hot sample 18, 0.02 to 0.29 %), within the row.


Device loading was 67.8 % of the transient analysis time of the after run's 173 ngspice runs (`Transient load time` against `Transient analysis time` summed over the logs), and matrix factoring most of the rest. ngspice does not split load time by device, so the blocks are known only by what they hold. luzquad_core on the extracted shaper core, counted from the netlist that signoff writes for a run:

| block | instances | sg13_hv_pmos | sg13_hv_nmos | rppd | npn13G2 | cap_cmim |
|---|---|---|---|---|---|---|
| shaper_core (extracted, with 338 wire capacitors) | 1 | | | 22 | 384 | |
| quad_string | 1 | 199 | 11 | 264 | | |
| span_ref | 1 | | | 149 | | |
| vi_converter | 1 | 62 | 22 | 6 | 1 | 2 |
| index_dac | 1 | 51 | 27 | | | |
| qgain_trim | 1 | 33 | 37 | | | |
| iv_amp | 2 | 16 | 32 | 22 | | 12 |
| chopper | 1 | 23 | 23 | | | 1 |
| shaper_cascode | 1 | 20 | 8 | 5 | | 1 |
| bias | 1 | 12 | | | | |
| cascode_diode | 1 | | | | 1 | |
| luzquad_core | | 416 | 160 | 468 | 386 | 16 |

quad_string holds 36 % of the MOS devices and 56 % of the rppd units, almost all of them the tap multiplexers of the PHASE and QUAD codes and the string units; the 384 VBIC HBTs of the core are the other large share. Fewer devices there (binary current DACs in place of the tap multiplexers) would change the architecture and was not tried; it would first need a review of its own.

## Run of be60810

`.ci/run` of be60810 (the loop bench by double injection with seven loops, the V/I's Vbe/R transistor with its collector level shift, the I/V amplifiers' larger CMFB tail), on a fresh clone with an empty HOME and nothing else running, took 5247 s wall and 617.0 core-minutes (user 36902.7 s, system 118.8 s), both configurations at SIGNOFF PASS. ngspice ran without the /usr/bin/time wrapper, so `tools/cpu_table.py build/signoff/luzquad` took each run's CPU from ngspice's elapsed time, with eight runs on eight cores for most of the run. Summed by bench:

| runs | core-minutes |
|---|---|
| quadrature, 60 mismatch samples: tester passes / evaluations | 221.8 / 182.7 |
| offset, 20 samples | 44.1 |
| channel | 32.2 |
| surface | 25.3 |
| shaper | 19.5 |
| agreement / model | 18.3 / 11.8 |
| planted faults qgain_fixed_branch_short / iq_return_at_ramp_pin | 13.6 / 8.2 |
| quadrature without mismatch: tester passes / evaluations | 11.8 / 8.8 |
| startup / loop / supply | 7.2 / 7.0 / 2.7 |
| all ngspice runs | 615.0 |

The run of 15abafa (551.0 core-minutes) has no table, so its difference is not split by bench. The loop bench's 7.0 core-minutes compare with about 4.1 for its six choke-break runs on the circuit of 8f053f3, three corners at once. A quadrature tester pass now takes 7293 to 7385 accepted time points on average at the three corners, of which 2038 to 2120 fall in the supply ramp.

## Runs on the tester's fixture

The run of be60810 did not finish within CI's 7200 s on a machine of 2 cores. The tester's pass and the quadrature, surface, offset and agreement benches then moved to the core alone, from its operating point (note on the tester's fixture). Four runs of `.ci/run` followed, each on a fresh clone with an empty HOME:

| run | cores | wall | core-minutes | verdict |
|---|---|---|---|---|
| 3ec874b | 8 | 2039 s | 225.8 | SIGNOFF FAIL: the tester's pass of fast_hot sample 7 stopped at the chop edge and its rerun was voided |
| 5045ed9 | 2 (`taskset -c 0,1`) | stopped at 111 minutes | - | the evaluation of fast_hot sample 19 stopped at the chop edge; from its 80th minute another run shared the machine |
| df54111 | 6 (`taskset -c 2-7`) | 3186 s | 260.5 | SIGNOFF PASS, both configurations; the 2-core run, three agreement runs and the next run shared the machine with it |
| fb7065f | 8 | 2137 s | 223.0 | SIGNOFF PASS, both configurations, every planted fault caught |

The core-minutes are the user and system time of every child of the test command, as `.ci/run` prints them. They rise with the number of runs that share the machine. In the 2-core run, before the other run started, the quadrature bench's runs took 53.7 s (evaluations) and 55.1 s (tester's passes) each, the channel 291 s, the surface 265 s and the shaper 98 s a corner. With eight runs at once in the run of fb7065f they took 57.0 and 57.9 s, the channel 369 s and the surface 262 s. The quadrature and surface runs took about as long either way (0.94 to 1.01 of their time in this run), and the whole-chip runs 0.79 to 0.83. Scaling each bench of this run by the nearer of those factors gives about 205 core-minutes on 2 cores, or about 105 to 110 minutes with the serial steps (netlists, layout, unit tests, logic and flow). That is an estimate from those figures, not a run on 2 cores, and it is over the budget of 200 (ci_time in signoff/pending).

Summed by bench, from `tools/cpu_table.py` on the folder of the run of fb7065f (ngspice's elapsed time, eight runs on eight cores):

| runs | core-minutes |
|---|---|
| agreement | 7.6 |
| channel | 19.9 |
| fault iq_return_at_ramp_pin: channel | 7.5 |
| fault qgain_fixed_branch_short: model | 7.0 |
| loop | 9.5 |
| model | 3.4 |
| offset | 18.7 |
| quadrature nominal: evaluation | 2.5 |
| quadrature samples: evaluation | 57.3 |
| quadrature samples: tester pass | 57.9 |
| shaper | 6.8 |
| startup | 8.7 |
| supply | 3.3 |
| surface | 13.1 |
| all ngspice runs | 223.2 |
