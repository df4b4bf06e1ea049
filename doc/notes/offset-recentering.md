# Centering after the tap and mirror rework

With the long fine units, the 1:1 returns and the index DAC sources at L = 8u in place, the quadrature testbench at tt and mid codes read a skew of -1.46 degree and a sine THD of 0.27 percent (0.10 percent before). The skew came from the returns, which no longer sank 2 percent more than Iq, and from the slightly longer fine block. The THD came from ISPAN, which read 1.998 tap currents instead of 2.0016: the new sources at L = 8u sit at other drain voltages than the former ones, so the span optimum had moved.

Iq is now 57.11u/8u (2.855 times the reference) and ISPAN 77.8u/8u. At tt and mid codes the skew reads -0.004 degree, the sine phase -0.007 degree, the Q/I ratio 1.0001 and the THD 0.12 percent (sine) and 0.16 percent (cosine).
