# Cascode gate-bias chain at fast, hot and 3.0 V

## What was seen
`make crossings` on ddfe2bb found the chain's current source xmp2 86 mV into triode at fast_hot_low (ff, 125 C, 3.0 V) and 18 mV at fast_passives_slow (cascode_core chain_margin). The shaper rows there were met, but the cascode gate had lost its current source.

## Causes
- The collector offset was a 135 kohm rppd carrying the PTAT chain current, so it rose with temperature (0.67 V at 27 C, 0.89 V at 125 C), while the core transistors need less collector-emitter voltage when hot, because their Vbe falls. At 3.0 V the gate, one offset and one body-affected hv NMOS Vgs above the emitters, left xmp2 0.09 V of drain-source against a saturation voltage of 0.19 V (80 um by 4 um at 7 uA, 0.11 V over threshold).
- The cascode block bench fed IPTAT from an ideal PTAT current over a fixed 5378 ohm, so the offset also moved with the rppd corner (0.47 to 1.00 V over the crossings), which the chip's PTAT reference, VT ln 8 over a kit rppd, does not do. The bench now takes the same PTAT source as the channel benches, and the bias block's own DAC current.

## Fix
- The offset is a diode-connected npn13G2 (Nx=8) in place of the rppd. It follows Vbe (0.65 V at tt, 0.75 V at slow_cold, 0.51 V at fast_hot), so the collectors stay near the level of the bases at every temperature.
- xmp1 to xmp4 are 160 um by 2 um (W/L 80, same area per device as before), which lowers the saturation voltage of xmp2.
- The diode sits in its own leaf cell, cascode_diode, instanced last in luzquad_core_open, after the I/V amplifiers. ngspice draws mismatch in netlist order, so a device placed inside shaper_cascode would redraw the amplifiers of every sample. The rppd that was the offset stays in shaper_cascode as a 1 um by 1 um link to the diode, because removing it would move every later draw as well.

Cascode block bench, `signoff sim benches/records.toml cascode_core` on the schematics of 457c635 (build/scratch/cascode_h1) and, in brackets, of 3cc4b97 with the rppd offset (build/scratch/cascode_old). chain_margin and vce_min are the same for both pickup signs.

| corner | collector offset V | vce_min V | chain_margin V |
|---|---|---|---|
| tt | 0.654 (0.666) | 0.579 (0.589) | 0.472 (0.433) |
| slow_cold | 0.747 (0.507) | 0.667 (0.432) | 0.253 (0.511) |
| fast_hot | 0.512 (0.885) | 0.431 (0.790) | 0.623 (0.162) |
| fast_hot_low | 0.511 (0.725) | 0.414 (0.512) | 0.056 (-0.098) |
| slow_passives_fast | 0.740 (0.501) | 0.664 (0.430) | 0.248 (0.502) |
| fast_passives_slow | 0.524 (0.892) | 0.445 (0.799) | 0.645 (0.195) |
| slow_cold_high | no operating point | | |

At slow_cold_high the block bench finds no DC operating point with the kit-rppd PTAT source on either circuit: gmin and source stepping fail, and the transient operating point had not finished after about 4 minutes of CPU, when the run was stopped (both folders above). The whole-channel benches start from a supply ramp and are not affected. The chain margin at that crossing is therefore not shown by this bench.

Tried first, on the old rppd offset at fast_hot_low: xmp1 to xmp4 at 160/2, 320/2 and 320/1 um gave chain margins of -73, -71 and -68 mV, because xmp2 out of triode carries its full current and raises the gate again. A plain Nx=1 diode gave -44 mV, Nx=4 -3 mV, and Nx=4 with the 160/2 um mirror +31 mV.

## Start-up of the tester passes
The same change, placed inside shaper_cascode, was in the CI run of 5040412. Two of its 60 mismatch tester passes stopped with 'timestep too small' in the supply ramp (at 4.3 and 8.1 us, fast_hot sample 7 and slow_cold sample 2), both in xqc of the V/I's Vbe/R loop, and the change was withdrawn. The stair decks now run a stopped pass again at the configuration's tolerance (note on the Vbe/R loop's start). The fixture benches (offset, channel, supply, start-up) have no such rerun, so each must complete with the diode in place.

With the diode in its own cell on 457c635, every fixture bench without a rerun completed: channel, start-up and supply at tt, slow_cold and fast_hot (`signoff sim signoff/luzquad.toml channel startup supply --corner tt,slow_cold,fast_hot`, build/scratch/w4_h1), and the offset bench in every one of its 20 samples at tt (build/scratch/offset_h1). The figures beside those of the CI run of aa1cadb, on the rppd offset:

| figure | tt | slow_cold | fast_hot | aa1cadb (tt, slow_cold, fast_hot) |
|---|---|---|---|---|
| channel error_pct | 0.254 % | 0.249 % | 0.212 % | 0.26, 0.25, 0.21 % |
| start-up settle_us | 10.06 us | 10.01 us | 10.03 us | 10.0, 10.0, 10.0 us |
| start-up reverse_eb_v | 1.342 V | 1.438 V | 1.149 V | 1.34, 1.44, 1.15 V |
| supply idd_ma | 1.281 mA | 0.950 mA | 1.770 mA | 1.28 mA at tt |

The planted fault's channel run also completed at tt (a copy of 2ec8410 with the fault's patch, build/scratch/fault_channel_h1) and read 79.46 %, so func_typ still catches it. The 60 mismatch tester passes of the quadrature bench were not run on this circuit, so whether one of them stops with the diode in place is not shown here.

They were run since. With the quadrature deck at reltol 1e-3, the tester pass of tt sample 15 stopped in the supply ramp on this circuit, ngspice naming a core HBT; the deck now runs at the configuration's reltol, and the CI run of 2f602ef completed all 60 tester passes and evaluations with no stop (note on the stair decks' time points).
