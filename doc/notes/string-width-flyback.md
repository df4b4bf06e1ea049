# String width and the flyback

To hold the trim codes over temperature the strings' fine units were lengthened to 7.6 um, which at 16.6 ohm made them 123 um wide: 63 of them in each string and both replicas. Their capacitance to the substrate then sat between the ramp pins and the ladder ends, behind about 1.3 kohm of string, and the ladder ends lagged the 10 ns flyback. The shaper bench at tt read 0.43 percent sine and 0.50 percent cosine THD at 10 kHz (limit 0.5), against 0.22 and 0.18 percent with the first channel's short units, and the crossings reached 0.52 and 0.57 percent.

The units are now 3.8 um by 63.6 um, a quarter of the area, with a contact share of 6.4 percent (ladder 1.7 percent). The shaper bench then reads 0.35 and 0.31 percent at 10 kHz at tt, 0.36 and 0.33 at slow_cold and 0.35 and 0.30 at fast_hot (`signoff sim signoff/luzquad.toml shaper --corner C --samples 0`, schematic strings, extracted core). The codes drift by about 50 ppm/K of the fine block's share instead of 19, which the quadrature bench's drift figure shows at every corner.
