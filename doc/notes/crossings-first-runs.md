# Runs at the crossings

## First runs

The shaper and start-up benches at fast_hot with VDD at 3.0 V met their rows (worst THD 0.24 % at 10 kHz, start-up 10.0 us). The whole-channel bench at the same crossing stopped at 610 us: ngspice rejected a time step after the Icarus co-simulation had already advanced, and the co-simulation refused to step back ('time reversal in Icarus Shim VPI'). The note on the co-simulation's time reversal has the cause and the fix. The whole-channel bench at slow_cold with VDD at 3.6 V found no operating point, the same failure as the DC benches at slow_cold; every whole-channel bench now starts from a supply ramp.

## Run on ddfe2bb

`make crossings` on the circuit of ddfe2bb ran the shaper, start-up and block benches at the four crossings of benches/records.toml, and every run completed. The shaper rows met at each crossing: the worst THD is 0.29 % (sine, 1 kHz) and 0.46 % (sine, 10 kHz) at fast_hot_low, and 0.20 % and 0.36 % for the cosine at fast_passives_slow. Start-up took 10.0 to 10.1 us.

The cascode block bench shows one margin below zero. In the cascode gate-bias chain, xmp2 sits 86 mV into triode at fast_hot_low and 18 mV at fast_passives_slow (chain_margin), with the cascode gate 0.10 V and 0.17 V from its limit (gate_headroom). The shaper rows at those crossings are met, so the chain still sets a usable gate voltage there, but the margin is gone. The causes and a fix (a Vbe diode in place of the PTAT offset resistor, a wider chain mirror) are in the note on the cascode gate-bias chain at fast, hot and 3.0 V; the fix met the margin at every crossing but was withdrawn, because with it two tester passes of the CI run stopped in the start-up of the V/I's Vbe/R loop. It is listed as an open item.

## Run on d1b4176

`make crossings` on d1b4176 (build/records/crossings), with the I/V amplifiers' larger input devices and the cascode chain's Vbe-diode offset in its own cell, ran the same benches at the four crossings. Every shaper and start-up run completed and met its rows: the worst THD is 0.29 % (sine, 1 kHz) and 0.46 % (sine, 10 kHz) at fast_hot_low, and 0.21 % and 0.37 % for the cosine at fast_passives_slow; start-up took 10.04 to 10.10 us. The start-up bench's reverse_eb_v read 1.44, 1.09, 1.48 and 1.11 V at slow_cold_high, fast_hot_low, slow_passives_fast and fast_passives_slow, so slow_passives_fast is the worst case of the open fault on the tail nodes at power-up, 0.12 V below the kit's 1.6 V check.

The cascode block bench now reads chain_margin +56 mV at fast_hot_low, +248 mV at slow_passives_fast and +645 mV at fast_passives_slow, with vce_min 0.41, 0.66 and 0.44 V and gate_headroom 0.21, 0.34 and 0.79 V. At slow_cold_high it found no operating point ('Transient op failed, timestep too small'), as on the circuit before the change (note on the cascode gate-bias chain at fast, hot and 3.0 V), so the chain's margin at that crossing is not shown by this bench and stays open. The I/V amplifier's loop bench met 55 degrees at every crossing: pm_dm 72.5, 69.0, 67.6 and 74.2 deg and pm_cmfb 69.2, 65.7, 65.7 and 69.5 deg. The V/I, chopper, I/V transient and level-shifter benches completed at every crossing. make ended with an error because of the cascode run at slow_cold_high.

`make crossings` on 28d176a (build/records/crossings), with the codes loaded through the trim register and VDDD brought up ahead of VDD in the fixture, read the same figures: the worst THD 0.29 % (sine, 1 kHz) and 0.46 % (sine, 10 kHz) at fast_hot_low, and 0.21 % and 0.37 % for the cosine at fast_passives_slow; start-up 10.04 to 10.10 us; reverse_eb_v 1.44, 1.09, 1.48 and 1.11 V; chain_margin +56, +248 and +645 mV at fast_hot_low, slow_passives_fast and fast_passives_slow; the worst loop margin 65.7 deg (pm_cmfb) and pm_dm 67.6 deg. The cascode block bench at slow_cold_high still finds no operating point, so the make target ends with an error there, as before.
