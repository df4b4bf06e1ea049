# Offset of the I/V amplifiers

The chopper's swap sits ahead of the I/V amplifiers, so their own offset is not chopped. It reaches the outputs with the same sign in both chop states and stays in the means over whole reference cycles. In the first trimmed channel it was the largest part of the untrimmed output offset: sample 18 of the mismatch run read 6.66 mV on I, and the channel's error of that sample, normalised to its in-phase reading at 0 degrees, counts the offset 1.45 times at 120 degrees (note on the channel error over the mismatch run).

## Change

Three terms set the amplifier's offset: the threshold mismatch of the input pair M1/M2, that of the CMFB loads M3/M4 scaled by their gm against the pair's, and the mismatch of the feedback resistors RF1/RF2 acting on their DC drop of about 1.15 V. In 6e48db2:

| device | before | after | reason |
|---|---|---|---|
| M1, M2 (sg13_hv_nmos) | 20/2 um | 60/6 um | nine times the area, W/L and so gm and bias kept |
| M3, M4 (sg13_hv_pmos) | 8/2 um | 24/6 um | nine times the area, W/L kept |
| RF1, RF2 (rppd) | 1 um wide | 2 um wide | twice the area at the same 216 kohm |

A swap at the amplifiers' pins was not used, because it would put Rf parallel Cf inside the chop and leave a settling area of the same sign at every REF edge (case W2 of the design review).

## Offset per sample

You can read each sample's amplifier share with the static offset record bench (benches/records.toml, static_offset). It holds zero input at mid span and reads both outputs at the end of each chop state. The mean of the two states is the offset that follows the swap, the amplifiers' own, and half their difference is the cores' chopped offset at that ramp point. No device was added ahead of the amplifiers in netlist order, so every sample keeps its mismatch draws, and the chopped offsets of the two circuits agree within 0.14 mV in every sample, on offsets of up to 207 mV.

Runs: `signoff sim benches/records.toml static_offset --corner tt --samples 20` on the circuit of 3cc4b97 with the bench of b18e0f3 added (before, build/scratch/static_old) and on that of 457c635 (after, build/scratch/static_h1). Figures in mV.

| sample | static I before | static I after | static Q before | static Q after | chopped I before | chopped I after | chopped Q before | chopped Q after |
|---|---|---|---|---|---|---|---|---|
| 1 | 2.701 | 1.016 | 0.661 | 0.374 | -43.167 | -43.157 | -91.179 | -91.104 |
| 2 | -2.411 | -0.851 | -3.558 | -1.254 | -145.192 | -145.148 | 32.164 | 32.170 |
| 3 | 3.015 | 1.188 | 1.409 | 0.519 | -41.243 | -41.309 | 188.743 | 188.726 |
| 4 | -3.039 | -1.040 | -1.966 | -0.900 | -79.806 | -79.711 | 32.122 | 32.050 |
| 5 | 2.251 | 0.841 | 1.634 | 0.460 | 52.116 | 52.095 | 56.094 | 56.109 |
| 6 | 0.387 | -0.033 | -1.471 | -0.547 | 1.783 | 1.812 | 16.933 | 16.957 |
| 7 | 1.133 | 0.400 | -0.013 | 0.023 | 207.209 | 207.078 | -92.928 | -92.924 |
| 8 | -0.796 | -0.277 | -0.767 | -0.075 | -70.714 | -70.725 | -130.923 | -130.900 |
| 9 | 1.090 | 0.446 | 0.062 | 0.173 | 138.418 | 138.375 | -41.185 | -41.257 |
| 10 | 1.992 | 0.801 | 1.055 | 0.307 | 77.347 | 77.346 | -8.883 | -8.970 |
| 11 | 0.742 | 0.163 | -0.396 | -0.077 | 87.807 | 87.759 | -106.781 | -106.796 |
| 12 | -0.655 | -0.431 | -0.305 | -0.229 | -55.981 | -55.956 | -4.615 | -4.541 |
| 13 | -2.221 | -0.772 | -1.943 | -0.734 | 49.761 | 49.717 | 102.601 | 102.588 |
| 14 | 1.078 | 0.373 | 2.143 | 0.779 | -68.710 | -68.792 | -42.182 | -42.102 |
| 15 | 1.212 | 0.415 | -2.271 | -0.915 | -55.985 | -55.935 | 63.041 | 63.107 |
| 16 | 1.141 | 0.250 | 0.728 | 0.361 | 5.491 | 5.589 | 65.722 | 65.686 |
| 17 | -2.611 | -1.118 | 0.125 | 0.245 | 109.712 | 109.723 | 107.444 | 107.437 |
| 18 | 6.588 | 2.426 | -0.124 | 0.017 | 104.186 | 104.309 | -32.211 | -32.171 |
| 19 | -2.584 | -0.720 | 0.246 | 0.072 | -4.250 | -4.348 | -10.627 | -10.720 |
| 20 | -3.763 | -1.255 | 0.160 | 0.168 | -155.197 | -155.241 | 10.820 | 10.823 |

Every sample whose static offset was over 1 mV before kept 0.22 to 0.43 of it on I and 0.28 to 0.46 on Q. The worst of the run fell from 6.59 to 2.43 mV on I (sample 18 in both) and from 3.56 to 1.25 mV on Q (sample 2).

## Offset bench

The offset bench (`signoff sim signoff/luzquad.toml offset --corner tt --samples 20`, build/scratch/offset_h1, circuit of 457c635) completed in all 20 samples and reads a worst of 2.45 mV on I (sample 18) and 1.27 mV on Q (sample 2). Before the change the CI run of aa1cadb read a worst of 6.7 mV on I and 3.6 mV on Q. The specification's limit is 10 mV. The offset bench's I figure agrees in magnitude with the static I offset of the same sample within 27 uV, so nearly all that the chopping leaves over two reference cycles is the amplifiers' share.

Figures in mV. offset_i and offset_q are magnitudes.

| sample | offset_i | offset_q | static I (after) |
|---|---|---|---|
| 1 | 1.023 | 0.374 | 1.016 |
| 2 | 0.864 | 1.272 | -0.851 |
| 3 | 1.195 | 0.526 | 1.188 |
| 4 | 1.054 | 0.903 | -1.040 |
| 5 | 0.852 | 0.475 | 0.841 |
| 6 | 0.028 | 0.545 | -0.033 |
| 7 | 0.410 | 0.020 | 0.400 |
| 8 | 0.281 | 0.092 | -0.277 |
| 9 | 0.449 | 0.159 | 0.446 |
| 10 | 0.810 | 0.311 | 0.801 |
| 11 | 0.171 | 0.087 | 0.163 |
| 12 | 0.433 | 0.221 | -0.431 |
| 13 | 0.782 | 0.730 | -0.772 |
| 14 | 0.379 | 0.790 | 0.373 |
| 15 | 0.415 | 0.920 | 0.415 |
| 16 | 0.259 | 0.368 | 0.250 |
| 17 | 1.126 | 0.245 | -1.118 |
| 18 | 2.452 | 0.019 | 2.426 |
| 19 | 0.732 | 0.071 | -0.720 |
| 20 | 1.282 | 0.161 | -1.255 |

## Loop margins

The larger input devices lower the first stage's pole and add about 9 dB of DC loop gain, and cost 1 to 2 degrees of margin. Loop bench (`signoff sim signoff/luzquad.toml loop --corner tt,slow_cold,fast_hot`), before on 3cc4b97 (build/scratch/loop_old), after on 457c635 (build/scratch/loop_h1), both amplifiers the same:

| corner | differential (pm_dm) | output common mode | input common mode | differential unity gain |
|---|---|---|---|---|
| tt | 72.7 / 71.1 deg | 68.5 / 67.5 deg | 97.3 / 100.5 deg | 3.06 / 2.76 MHz |
| slow_cold | 73.6 / 72.2 deg | 69.8 / 69.2 deg | 98.5 / 101.1 deg | 2.39 / 2.17 MHz |
| fast_hot | 71.2 / 69.4 deg | 66.9 / 65.5 deg | 96.2 / 99.5 deg | 3.71 / 3.32 MHz |

The limit of pm_dm and pm_aux is 55 deg. The amplifier's own loop bench (benches/records.toml, iv_loop) at fast_hot read pm_dm 70.4 / 68.7 deg, pm_cmfb 66.8 / 65.5 deg and pm_icm 85.3 / 89.1 deg (build/scratch/ivloop_old, build/scratch/ivloop_h1_fix). Its run on 457c635 itself stopped on a node that the diode cell had moved out of shaper_cascode (xcas1.bot, build/scratch/ivloop_h1), which 2ec8410 mends.

## CPU of the static offset bench

`signoff sim benches/records.toml static_offset --corner tt,slow_cold,fast_hot` on d1b4176 (build/records/static_cpu2), with ngspice under `/usr/bin/time`: 91.3, 103.3 and 63.2 s of CPU (user and system) at tt, slow_cold and fast_hot without mismatch, 2679, 2912 and 2046 accepted time points, while other simulations shared the machine. Twenty samples at tt cost about 30 core-minutes. It is a record bench outside CI.
