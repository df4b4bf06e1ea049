# Signal path model

The Verilog-A model (module luzquad_model in model/luzquad.va, built by `make model` into build/model/luzquad.osdi) writes the channel as the equations it is designed from. Every parameter is taken from block runs at one corner with the codes that the tester's pass chose, so the model stands for the trimmed channel at that corner. It carries the records that are too long for transistors: the vector magnitude error over input level and phase.

## Equations

The chop state c is +1 with CHOP low and -1 with CHOP high. The code pins and CHOP are read against the parameter threshold (0.6 V) through a logistic of 20 mV, so the solver never sees a step.

The input chopper and the V/I converter give every core tail I0 plus or minus the signal current

    Is = c (gm v + g3 v^3),   v = V(INP, INN)

Each shaper is six positions on a ladder of five segments R, with a tap current I into each of the four inner taps and both ends returned to the ramp pins through strings of 1.76 R. Position j (0 to 5) sees the base voltage, over VT,

    u_j = alpha (j (5 - j) / 2 + (j - 2.5) x / pi) - alpha (2 I0 / (beta I)) sum_k g_jk w_k

where alpha = I R / VT is the index, x is the ladder angle, the roof j (5 - j) / 2 comes from the tap currents and the last term is the drop of the cores' base currents (2 I0 / beta in all, shared as the collector shares w_k). g_jk is the drop at j per unit current drawn at k in units of R. The shares w_j = exp(u_j) / sum exp(u) are solved in three passes, because they set the base currents that move u. The Gilbert sum is S(x) = sum (-1)^j w_j, and its vertex sits at position 2.5 + x / pi, so the sine moves from position 1.5 to 3.5 over a ramp period and the cosine from 2 to 4.

The ladder angles follow the ramp and the codes:

    x_sine = 2 pi V(RAMPP, RAMPN) (1 + e) / (span s) + sine_phase - 0.096 deg (PHASE - PHASE_trim)
    x_cosine = 2 pi V(RAMPP, RAMPN) (1 + e) / (span s) + 90 deg + sine_phase + skew + 0.258 deg (QUAD - QUAD_trim)
    s = 1 + 0.296 % (INDEX - INDEX_trim),   alpha scales with s too

Cores A and B take I0 + Is and I0 - Is, and their collectors are cross-connected, so I0 cancels and only an imbalance d of the cores' shares is left. After the output swap the I current is

    I_I = c beta / (beta + 1) ((I0 + Is)(k S_sine + d / 2) - (I0 - Is)(k S_sine - d / 2))
        = beta / (beta + 1) (2 k (gm v + g3 v^3) S_sine + c I0 d)

with k the shaper gain. The Q current is the same with S_cosine, its own d and the factor ratio (1 + 0.39 % (QGAIN - QGAIN_trim)). Each I/V amplifier is a transimpedance with its R parallel C pole and a static offset, V + tau dV/dt = rt I + V_offset, and the outputs are V(VDD)/2 plus and minus V/2.

## Parameters

| parameter | meaning | block run | figure |
|---|---|---|---|
| gm, g3 | V/I gain and third-order term | front: input sweep of plus and minus 0.5 V at mid-ramp, (I(TSA) - I(TSB))/2 fitted with a cubic | slope and cubic term |
| i0 | core tail current | front, zero input | (I(TSA) + I(TSB))/2 |
| itap, beta | tap current, current gain | front, zero input | mean of the eight tap ammeters; collector sum against tail sum |
| span | RSPANP - RSPANN, the ramp span | front | |
| alpha, span_error, sine_phase, skew, shaper_gain | index, span error of the ladder's period against RSPAN, phases and gain of the shapers | front: DC shapes at plus and minus full scale on 32 half-step ramp points, the odd part over the tail current | least-squares fit of k beta/(beta + 1) S(x) to both shapes at once |
| ratio | Q/I ratio | front and iv | cosine over sine shaper gain, times the tail ratio, times the ratio of the amplifiers' transimpedances |
| rt, tau | transimpedance and pole of the I/V | iv: DC sweep of the collector difference over plus and minus 10 uA in both chop states, AC from 1 to 20 kHz | slope; fit of rt / (1 + j w tau) |
| offset_i, offset_q | static output offsets | iv, zero input | mean of both chop states |
| imbalance_i, imbalance_q | chopped core offset | front and iv | mean of the shapes' even part, and half the difference of the chop states at zero input |
| *_trim | trimmed codes | tester's pass | the codes it chose |

The front run (benches/model/front.spice) holds the V/I converter, the cosine tail copies, the DAC, strings, cores and span replica with the bias cell and the PTAT source of the fixture. Its collectors are held 0.68 V above the mean emitter voltage with ammeters, as the cascodes hold them in the channel (the channel bench reads 0.58 to 0.79 V collector to emitter at tt). Its ramp pins are forced to fractions of its own RSPAN, as the tester forces them. The iv run (benches/model/iv.spice) holds the cascodes, the chopper and both I/V amplifiers with their loads, with the collector sums as current sinks at the front's collector current, and the emitters and middle taps at the front's levels, because the cascode gate bias follows them.

The ladder equation fits the transistor shapes to 6e-5 of their amplitude at every corner, with alpha near 2.9 against the design's 3 and a shaper gain within 0.4 percent of one, so the parameters mean what their names say.

## Benches

Both benches are command benches (luzquad/modelbench.py) that run the tester's pass at 27 C and 3.3 V on the corner's process, the front and iv runs at the corner with the codes it chose, and the fit.

- `model` runs the model alone (benches/model/magnitude.spice) at 1 kHz over 120 runs: input levels of 10 to 100 percent of full scale in steps of 10 percent at every phase from 0 to 330 degrees in 30 degree steps. Each run has one settling cycle and two measured ones, one of each chop state. The magnitude error of a run is |sqrt(I^2 + Q^2) - G A / 0.5 V| in percent of G, the model's in-phase reading at full scale and 0 degrees at that corner. magnitude_error_pct is the worst run, and gain_v is G.
- `agreement` runs the whole channel on transistors (benches/agreement.spice, the channel fixture at 1 kHz with full-scale input at 0 degrees) through the trimmed runner, then the model at the tone fitted to V(INP, INN) at the transistor run's pins. Both in-phase readings are taken over the same two whole cycles, which start 20 us after the first wrap. error_pct is their difference in percent of the 2 V differential full scale.

The transistor run takes time steps of 10 us at most. At tt and mid codes a 1 us ceiling read 0.974506 V, 5 us 0.974498 V and 10 us 0.974576 V, a move of 0.0035 percent of full scale against the limit of 0.2 percent. Most of its time points fall in the supply ramp and at the wraps, so a larger ceiling saves little.

## Results

`signoff sim signoff/luzquad.toml model --corner C` and the same for agreement, on the schematic with the extracted shaper core, with the benches of 496a3af. Both benches at tt ran again on 3072f21, where the block and model runs drive the code pins from a file of their own, and read the same figures to the last printed digit (169 and 282 s of CPU). The tester's pass chose the mid codes at all three corners. CPU is the user and system time of the whole command, and the analysis time of each ngspice run is given beside it.

| corner | magnitude_error_pct | gain_v | CPU of model (pass, front, iv) | error_pct of agreement | transistor I | model I | CPU of agreement (pass, front, iv, channel) |
|---|---|---|---|---|---|---|---|
| tt | 0.050 | 0.9747 | 181 s (148, 20, 2) | 0.0041 | 0.974576 V | 0.974658 V | 289 s (148, 20, 2, 109) |
| slow_cold | 0.015 | 0.9799 | 220 s (141, 65, 4) | 0.0130 | 0.980070 V | 0.979810 V | 325 s (142, 60, 4, 108) |
| fast_hot | 0.010 | 0.9253 | 181 s (145, 23, 2) | 0.0212 | 0.924750 V | 0.925180 V | 271 s (151, 20, 2, 86) |

The model's runs take about a second each. The worst magnitude run at tt is at 30 percent input, and the error comes mostly from the V/I's third-order term, because the reference reading at full scale carries it and the small inputs do not: the same equations evaluated in Python with g3 set to zero give 0.011 instead of 0.051 percent.

## Planted fault

tests/faults/qgain_fixed_branch_short.patch draws the fixed branches of the cosine tail copies in qgain_trim with 15 fingers in place of 17. The cosine tails then sit about 6 percent low at every QGAIN code, the trim holds QGAIN at 31, and the model bench at tt (`signoff sim signoff/luzquad.toml model --corner tt` on a patched copy after `make all`) read ratio_qi = 0.9346 and magnitude_error_pct = 6.52, so mag_err fails (188 s of CPU).
