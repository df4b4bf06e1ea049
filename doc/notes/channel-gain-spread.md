# Channel gain spread over corners

The in-phase reading G = eta Gm Rf Vin must hold within plus or minus 5 percent of its typical value. With the PTAT quad tail the last CI read G = 0.985 V at tt, 1.007 V at slow_cold and 0.911 V at fast_hot, so fast_hot fell 7.5 percent. The two terms were taken apart with the block benches at each corner: `vi_dc` gives Gm Rf (Gm of the V/I against a 213 kohm rppd like the feedback resistor), and `shaper_dc` gives eta_sin of the shapers with ideal tails of 20 plus or minus 12 uA.

| corner | eta_sin | gm_rf, PTAT tail | gm_rf, new tail | eta gm_rf / 2, PTAT tail | eta gm_rf / 2, new tail |
|---|---|---|---|---|---|
| tt | 0.3720 | 5.224 | 5.307 | 0.972 | 0.987 |
| slow_cold | 0.3773 | 5.436 | 5.420 | 1.026 (+5.6 percent) | 1.023 (+3.6 percent) |
| fast_hot | 0.3626 | 4.934 | 5.146 | 0.895 (-7.9 percent) | 0.933 (-5.5 percent) |

Both terms fall at fast_hot. eta falls 2.5 percent and Gm Rf fell 5.6 percent with the PTAT tail. The tail of five PTAT and six Vbe/R units (see the V/I linearity note) lowers the quad's overdrive at hot, so Gm Rf now falls only 3.0 percent and the estimate of G at fast_hot moves from -7.9 to -5.5 percent. That is still past the 5 percent limit, so the spread is not yet held. The whole channel with the new tail (`signoff sim signoff/luzquad.toml channel --corner C --samples 0`) reads gain_v = 0.974 V at tt and 0.925 V at fast_hot, which is -5.1 percent (error_pct 0.19 and 0.15 percent). slow_cold has not been run with the new tail.

## What moves Gm Rf

Copies of the vi_dc deck at tt with one corner setting changed at a time (new tail) give:

| change from tt | gm_rf | move |
|---|---|---|
| none | 5.307 | |
| rppd bcs | 5.123 | -3.5 percent |
| rppd wcs | 5.488 | +3.4 percent |
| mos ff | 5.364 | +1.1 percent |
| mos ss | 5.240 | -1.3 percent |
| 125 C | 5.253 | -1.0 percent |
| -40 C | 5.336 | +0.5 percent |
| 3.0 V or 3.6 V | 5.289 or 5.329 | under 0.4 percent |

The largest term is the rppd corner. The constant-gm loop makes Gm go as 1/R only in square law. A lower R raises the loop current as 1/R squared and Vf as 1/R, so the quad devices run at a higher overdrive, where mobility degradation lowers their effective k. Gm therefore follows R to about the power -0.65 instead of -1, and Rf does not cancel it. Series units of RB with a larger contact share, tried as a temperature trim of the loop, did not change the slope (fast_hot against tt stayed at -2.9 percent).

## What is left

The estimate of G is the product of two block figures. It does not include the chopper, the I/V amplifier or the trim, and at slow_cold it reads 3.6 percent where the channel read 2.2 percent with the PTAT tail, so the whole channel at slow_cold must confirm it. A replica servo, as the V/I transconductance note describes, would force Gm against an rppd-defined voltage and current and remove the rppd-corner slope. That would hold the spread, but it has not been designed.
