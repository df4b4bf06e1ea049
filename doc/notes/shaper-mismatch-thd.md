# Mismatch step at the ramp wrap

In the three-sample mismatch run at 27 C the shaper THD at mid codes read 0.54 to 1.80 percent (sine) and 1.14 to 1.37 percent (cosine), against 0.11 and 0.13 percent without mismatch. The harmonics fall as 1/h, the mark of a step, and the signal at the two ends of the period differs by 4 to 6 percent of its peak. At the wrap the output is the balance of two interior positions at one end of the sweep and of two other positions at the other end, so the HBT area draws (0.65 mV per position of 16), the tap currents and the ladder units leave a step that no period of the ladder can close. The index trim absorbs the sine's step, because the sine crosses the wrap at its steepest slope, and a parabola through codes 12, 16 and 20 puts the sine under 0.1 percent at the best code (one sample reads 0.26 percent at code 20, one code from its best). The cosine crosses the wrap at its flat extreme, so the index code leaves its step, and its THD stays at 1.08 to 1.24 percent after the index fit. More devices per position lower the step as the square root of their number, and the layout's common-centroid array does not act on random area draws.
