# V/I transconductance against rppd

Gm is set by a PMOS constant-gm loop built from the quad's own unit device, whose current flows through rppd level-shift strings, so k Vf follows 1/R to first order. With the tail of five PTAT and six Vbe/R units, Gm times the 213 kohm rppd resistor of the vi_dc bench reads 5.307 at tt, 5.420 at slow_cold and 5.146 at fast_hot (`signoff sim signoff/luzquad.toml vi_dc --corner C --samples 0`), a spread of plus 2.1 and minus 3.0 percent. With the PTAT tail of 13 units it read 5.224, 5.436 and 4.934 (plus 4.1 and minus 5.6 percent).

The residue is mostly the rppd corner (3.5 percent between typical and either end), with about 1 percent each from the MOS corner and temperature. Square law predicts no rppd term. A lower R raises the loop current as 1/R squared, and the quad devices then lose effective k to mobility degradation at their higher overdrive. The channel gain spread note gives the figures. A replica servo, a copy of the quad driven by an rppd-defined differential voltage whose output current difference is forced to a matching current by trimming the string current, would remove the slope at the cost of a loop whose phase margin must be shown.
