# Offset current returns

The first returns of Iq and Ip were one 10 uA copy of the trimmed reference into an NMOS diode of 12u/16u, with sinks scaled by width (33.72u and 25.44u at L = 16u). In an operating point at tt the sinks read 2.0 and 1.7 percent above their sources at 27 C and 1.8 and 1.5 percent at 125 C. The drift of 0.2 percent is worth about 0.1 degree of quadrature or sine phase, because each of the two currents turns the ladder by about 55 degrees per unit error.

Each return is now fed by its own copy of the source it returns (the same width at L = 8u), and its NMOS diode and sinks are one size, so the source and the sink are ratios of like devices. The sinks then read 0.08 and 0.10 percent above their sources at 27 C and 0.05 and 0.07 percent at 125 C. The cost is about 40 uA of supply current.
