# V/I transconductance against rppd

Gm is set by a PMOS constant-gm loop built from the quad's own unit device, whose current flows through rppd level-shift strings, so k Vf follows 1/R to first order. Gm times the 216 kohm rppd feedback resistor reads 5.23 at tt, 5.44 at slow_cold and 4.94 at fast_hot, a spread of plus 4.0 and minus 5.6 percent against the plus or minus 2 percent goal. The residue is a temperature slope of Gm R that the square-law constant-gm relation does not predict, which comes from mobility degradation and the different overdrives of the loop device and the quad devices. A replica servo, a copy of the quad driven by an rppd-defined differential voltage whose output current difference is forced to a matching current by trimming the string current, would remove the slope at the cost of a loop whose phase margin must be shown.
