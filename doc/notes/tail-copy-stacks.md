# Stacked tail copies against single devices

The first cut of qgain_trim built each cosine tail copy from two 5u/2u fingers in series, so that it had four times the area of a sine tail copy at the same current density, while the quad output diodes and the sine copies stayed single 40u/2u devices. At mid QGAIN code the Q/I ratio read 1.028 instead of 1.0 at tt, and an operating point showed why: the stack of 2 x 17 fingers carried 1.0793 times the diode current instead of 17/16, and that ratio fell to 1.0746 at 125 C. A series stack is not a like device of a single device of the same W/L, and the 0.44 percent drift alone would use up the Q/I drift budget.

Every NMOS of the tail mirrors is now the same stack of two 5u/2u fingers in series: the quad output diodes and the sine copies in vi_converter (2 x 16 fingers) and the fixed (2 x 17) and feed (2 x 2) branches in qgain_trim. The fixed branch reads 1.06249 of the sine copy at 27 C and 1.06250 at 125 C, and the Q/I ratio at mid code is 1.0001 in the quadrature testbench at tt. Note that the sine copies now have four times their former area as well, which lowers the mismatch of the ratio and its drift further.
