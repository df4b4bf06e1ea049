# Input common-mode loop gain at fast_hot

With 8 um by 2 um common-mode sources and a 3.2 um by 2 um diode at ICO, the input common-mode loop had -19 dB of gain at fast_hot and the virtual grounds settled 0.18 V above their reference.
The narrow PMOS devices needed about 1.5 V of source-gate voltage, so ICO sat so low that the NMOS sense pairs, whose drains are at ICO and whose gates are at the virtual grounds, fell into triode.
The common-mode sources were widened to 40 um by 2 um with 2.5 kohm degeneration, and the ICO diode to 16 um by 2 um with 6.25 kohm, which keeps the 1:2.5 ratio.
ICO now sits about 1.0 V below VDD, the sense pairs stay saturated at every corner, and the loop gain is 29 dB with at least 92 degrees of phase margin.
