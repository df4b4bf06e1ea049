# First runs at the crossings

The shaper and start-up benches at fast_hot with VDD at 3.0 V met their rows (worst THD 0.24 % at 10 kHz, start-up 10.0 us). The whole-channel bench at the same crossing stopped at 610 us: ngspice rejected a time step after the Icarus co-simulation had already advanced, and the co-simulation refused to step back ('time reversal in Icarus Shim VPI'). The whole-channel bench at slow_cold with VDD at 3.6 V found no operating point, the same failure as the DC benches at slow_cold. Neither is fixed yet; both stay on the list of open items.
