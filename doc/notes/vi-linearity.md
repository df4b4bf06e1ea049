# V/I converter linearity against temperature

The quad's best-straight-line INL over plus and minus 0.5 V is 0.22 percent at tt, 0.10 percent at slow_cold and 0.16 percent at fast_hot, so the tt corner misses the 0.2 percent budget. At tt and fast_hot the error is an expansive cubic that grows with the overdrive of the quad devices, and with the floating voltage Vf, which points to mobility degradation. At slow_cold the error is compressive and sits at the ends of the range, because the weaker device of each pair nears cut-off when Vf falls below about 0.31 V. Vf must scale as 1/k to hold Gm against rppd, and k of the hv PMOS rises by about a third from 27 C to -40 C while the PTAT tail current falls, so one Vf can not sit far from both limits. The quad tail was raised to 65 uA per output (subtracting 45 uA) so that the modulation at -40 C stays near 0.27, below the exact-square-law limit of 1/3. A tail current that is constant over temperature, for example PTAT plus a Vbe over rppd term, would let Vf shrink at 27 C and should bring every corner under 0.15 percent.
