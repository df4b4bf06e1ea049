# Cascode gate headroom

The first cascode bias put the collectors 0.35 V above the ramp common mode with 20 um by 1 um devices, and the gate bias then sat at 2.93 V with a 3.0 V supply at slow_cold, leaving the PMOS source of the bias chain in triode.
The cause is the body effect of sg13_hv_nmos: with the source near 1.75 V and the body at VSS, the cascode needs about 1.1 V of gate-source voltage even in weak inversion.
Lowering the offset to 0.18 V (PTAT) above the ramp common mode then left the npn13G2 at 0.17 to 0.43 V collector-emitter in the whole channel, because the emitters sit 0.3 to 0.6 V below the ramp common mode and move with Vbe, and a saturated core transistor stopped ngspice with 'timestep too small'.
The cascode gate now follows the mean of the four emitter nodes: PMOS followers with their gates on TSA, TSB, TCA and TCB, undone by matched PMOS diodes, a 135 kohm rppd carrying the 5 uA PTAT chain current, and the quarter-current cascode replica, so the collector-emitter voltage no longer depends on the ramp common mode (0.50 to 0.61 V at slow_cold, 0.60 to 0.72 V at tt, 0.74 to 0.87 V at fast_hot).
The gate still rides about 1.1 V above the collectors, so the ramp common mode sets the remaining headroom: at 1.2 V the chain source keeps at least 0.24 V over its saturation voltage (fast_hot) and the V/I tail-sink cascodes at least 0.41 V (slow_cold).
At a ramp common mode of 1.35 V the chain source margin falls to 0.07 V at fast_hot, and above about 1.4 V it goes into triode, so the ramp should sit at 1.2 V rather than near 1.5 V; the cascode bench drives it there.
