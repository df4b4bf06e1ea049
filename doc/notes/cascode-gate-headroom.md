# Cascode gate headroom

The first cascode bias put the collectors 0.35 V above the ramp common mode with 20 um by 1 um devices, and the gate bias then sat at 2.93 V with a 3.0 V supply at slow_cold, leaving the PMOS source of the bias chain in triode.
The cause is the body effect of sg13_hv_nmos: with the source near 1.75 V and the body at VSS, the cascode needs about 1.1 V of gate-source voltage even in weak inversion.
The collector offset was lowered to 0.18 V (PTAT), and the cascodes and their replica were made wide and short (60 um by 0.6 um, 15 um by 0.6 um), so that the gate now sits at 2.85 V at slow_cold.
The PTAT offset and the falling Vbe at high temperature still keep every npn13G2 between about 0.6 V and 1.05 V collector-emitter with the ramp common mode at 1.5 V.
Note that a ramp common mode above about 1.6 V at 3.0 V and -40 C will push the bias chain source out of saturation again.
