# luzquad datasheet

luzquad measures the in-phase and quadrature components of a vibration pickup's signal at the shaft frequency. You feed it the pickup, a ramp locked to the shaft reference and a PTAT bias current, and you read I and Q as the means of two differential outputs over an even number of whole reference cycles.

This edition describes the first cut on transistors. Every figure below comes from the schematic (no layout has been drawn yet) and names the run that made it. The codes sit at mid scale, because the trim procedure is not built yet, so the figures are those of an untrimmed part. The open items are listed in `signoff/pending` and printed by every CI run.

## Operating conditions

| parameter | value |
|---|---|
| analog supply VDD | 3.0 to 3.6 V |
| logic supply VDDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| reference frequency | 1 to 10 kHz |
| pickup full scale | 0.5 V peak differential, common mode 1.2 V |
| ramp | rising sawtooth, span at the pins equal to RSPANP-RSPANN, flyback 10 ns or less, common mode 1.2 V (1.05 to 1.4 V) |
| IPTAT | 10 uA at 27 C, proportional to absolute temperature over a kit rppd resistor |
| output load | 10 pF per side, 200 kohm differential |

The ramp generator must sense the RAMPP and RAMPN pins and regulate the span there. The ladders load each pin with about 80 uA, and a source resistance left outside the loop shortens the span, which raises the shapers' distortion by about 1.8 times the span error.

## Transfer

For a pickup input A sin(2 pi f t + phi), with t counted from a REF rising edge, the output means over an even number of cycles are

    I = G (A / 0.5 V) cos(phi)
    Q = G (A / 0.5 V) sin(phi)

G is the in-phase mean at full scale and 0 degrees, nominally 1 V differential. The instantaneous outputs carry the double-frequency term and swing to 2 V peak differential at full scale. The channel is chopped at every REF rising edge, and CHOPO shows the chop phase. Over an odd number N of cycles the chopped core offset leaves S/N, where S is the one-cycle mean given in the table below.

![Channel waveforms](img/channel_tt.png)

The channel bench at tt: a 10 us supply ramp, then full-scale input at 0 degrees and at 120 degrees from 510 us on.

![DC shapes](img/shapes_tt.png)

The I and Q shapes of mismatch sample 1 at tt from the quadrature bench: 32 DC ramp points, the mean of both chop states and the difference of both input signs.

Both plots are drawn by tools/plot_datasheet.py from the records of the run named under Performance.

## Performance

All figures are from the schematic (no layout yet), at mid codes, from one run of `.ci/run` (which runs `signoff run signoff/luzquad.toml`) on commit d2687bf in a fresh clone with an empty HOME (2026-12-23, 26 minutes on 8 cores, SIGNOFF OPEN). A dash marks a corner that the row does not name.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| channel error at full scale, 0 and 120 degrees (func_typ, func) | 1 % | 0.29 % | 0.30 % | 0.29 % | met |
| in-phase reading G at full scale, 0 degrees (reported) | | 0.985 V | 1.007 V | 0.911 V | reported |
| common phase of the channel (reported) | | -0.07 deg | -0.05 deg | -0.04 deg | reported |
| npn13G2 collector-emitter voltage after start-up, least to greatest (reported) | 0.4 to 1.5 V | 0.60 to 0.73 V | 0.44 to 0.57 V | 0.80 to 0.96 V | reported |
| sine THD at 1 kHz / 10 kHz (thd_sin_*) | 0.5 % | 0.11 / 0.22 % | 0.11 / 0.20 % | 0.12 / 0.25 % | met on the schematic |
| cosine THD at 1 kHz / 10 kHz (thd_cos_*) | 0.5 % | 0.13 / 0.18 % | 0.13 / 0.19 % | 0.12 / 0.16 % | met on the schematic |
| quadrature error at mid code, worst of 20 samples (quad, quad_untrimmed) | 0.5 deg after trim | 2.33 deg | 2.59 deg | 2.22 deg | open: no trim yet |
| sine phase over 20 samples (reported) | | -1.32 to +1.76 deg | -1.38 to +1.84 deg | -1.28 to +1.77 deg | reported |
| Q/I ratio, least to greatest of 20 samples (reported) | | 0.964 to 1.041 | 0.963 to 1.048 | 0.964 to 1.036 | reported |
| 2D-INLF of I / Q (inlf_i, inlf_q) | 1 % | 0.19 / 0.40 % | 0.18 / 0.50 % | 0.17 / 0.47 % | met on the schematic |
| output offset I / Q, worst of 20 samples (offset_i, offset_q) | 10 mV | 4.3 / 3.9 mV | - | - | met |
| one-cycle mean at zero input, worst of 20 samples (reported) | | 190 / 204 mV | - | - | reported |
| differential phase margin of each I/V amplifier (pm_dm) | 55 deg | 72.7 deg | 73.6 deg | 71.2 deg | met on the schematic |
| output and input common-mode loop margins, worst (pm_aux) | 55 deg | 68.5 deg | 69.8 deg | 66.9 deg | met on the schematic |
| start-up to 1 % of final (startup) | 100 us | 10.0 us | 10.3 us | 10.0 us | met |
| supply current (idd) | 2 mA | 1.21 mA | - | - | met |
| vector magnitude error, model agreement, logic and flow rows | | | | | not built yet |

## Notes

- Accuracy is stated for an untrimmed part at mid codes. The sine phase and the Q/I ratio move with mismatch, and neither is trimmed yet.
- The DC figures (quadrature, 2D-INLF) are taken as a tester would take them: the part starts up from a supply ramp, and each forced point is read after 100 us of settling.
- The THD rows run without mismatch. The DC shapes of mismatch sample 1 at tt in the same run read 1.79 % (sine) and 0.59 % (cosine) at mid codes: mismatch leaves a step at the wrap, which the index trim is meant to remove once the trim procedure exists.
- ngspice has no periodic noise analysis, and no noise figure is given yet.
