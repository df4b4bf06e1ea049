# V/I converter linearity against temperature

The quad's tail is the sum of five PTAT units (10 uA each at 27 C, from IB_VI) and six Vbe/R units (10 uA each at 27 C), about 111 uA at tt. The Vbe/R current comes from QC, an npn13G2 biased by one PTAT unit, whose Vbe the follower MNF forces across RC (rppd, 1 um by 280 um), and the diode MPGC mirrors it to the tail units. Each subtracting copy takes one PTAT half unit and three Vbe/R units, so the cores still see I0 = 20 uA PTAT, exactly two PTAT units.

## Why the tail is not PTAT

With a PTAT tail of 130 uA (13 units) the best-straight-line INL over plus and minus 0.5 V read 0.22 percent at tt, 0.10 percent at slow_cold and 0.16 percent at fast_hot, so tt missed the 0.2 percent budget. Two errors of opposite sign meet in the quad. Mobility degradation gives an expansive cubic that grows with the overdrive of the quad devices, and the weakest device of each pair nearing weak inversion gives a compressive error at the ends of the range. Which one wins is set by the tail current at a given Gm, and the best tail moves far less over temperature than PTAT does.

Copies of the vi_dc deck with the tail replaced by an ideal current source gave these windows for an INL under 0.15 percent:

| corner | tail for INL under 0.15 percent | best tail | PTAT tail of 13 units |
|---|---|---|---|
| tt | 97 to 122 uA | 106 uA | 130 uA |
| slow_cold | 91 to 105 uA | 97 uA | 94 uA |
| fast_hot | 113 to over 155 uA | 132 uA | 190 uA |

Note that the rppd corner moves every current of the block as 1/R, so slow_cold already loses about 9 percent against tt before temperature acts. A tail of about 45 percent PTAT and 55 percent Vbe/R at 27 C sits near the middle of every window. Both parts go as 1/R over process, like Gm, so the modulation holds over the rppd corners.

## Results

Figures from `signoff sim signoff/luzquad.toml vi_dc --corner C --samples 0`:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| inl_pct, PTAT tail of 13 units | 0.221 | 0.101 | 0.155 |
| inl_pct, 5 PTAT + 6 Vbe/R units | 0.063 | 0.083 | 0.014 |
| quad_out_ua (each output) | 55.6 | 48.5 | 64.7 |
| modulation (Is over quad output at full scale) | 0.224 | 0.241 | 0.203 |
| gm_rf | 5.307 | 5.420 | 5.146 |
| idd_ua of the bench, PTAT tail | 455 | 321 | 664 |
| idd_ua of the bench, new tail | 408 | 351 | 485 |

The modulation at -40 C stays at 0.24, under the exact-square-law limit of 1/3. Vf and the constant-gm loop are unchanged, so Gm is still referenced to rppd. The start-up from a 10 us supply ramp settles in 8.4 us at tt. A 1 uA step drawn from the base node NB moves the diode MPGC monotonically, without overshoot, at all three corners, so the Vbe/R loop needs no compensation.

Hand runs of the same copies at other points (not signoff corners) read 0.12 percent at tt process and -40 C and 0.05 percent at tt process and 125 C. The ff process at -40 C reads 0.23 percent, because the tail there sits low in its window. That point is outside the specification's corner list, but you should look at it again if a fast-cold corner is ever added.
