# Cascode gate-bias chain at fast, hot and 3.0 V

## What was seen
`make crossings` on ddfe2bb found the chain's current source xmp2 86 mV into triode at fast_hot_low (ff, 125 C, 3.0 V) and 18 mV at fast_passives_slow (cascode_core chain_margin). The shaper rows there were met, but the cascode gate had lost its current source.

## Causes
- The collector offset was a 135 kohm rppd carrying the PTAT chain current, so it rose with temperature (0.67 V at 27 C, 0.89 V at 125 C), while the core transistors need less collector-emitter voltage when hot, because their Vbe falls. At 3.0 V the gate, one offset and one body-affected hv NMOS Vgs above the emitters, left xmp2 0.09 V of drain-source against a saturation voltage of 0.19 V (80 um by 4 um at 7 uA, 0.11 V over threshold).
- The cascode block bench fed IPTAT from an ideal PTAT current over a fixed 5378 ohm, so the offset also moved with the rppd corner (0.47 to 1.00 V over the crossings), which the chip's PTAT reference, VT ln 8 over a kit rppd, does not do. The bench now takes the same PTAT source as the channel benches, and the bias block's own DAC current.

## Fix tried, then withdrawn
- The offset was a diode-connected npn13G2 (Nx=8) in place of the rppd: it follows Vbe, 0.65 V at tt, 0.75 V at slow_cold, 0.51 V at fast_hot, so the collectors stay near the level of the bases at every temperature.
- xmp1 to xmp4 were 160 um by 2 um (W/L 80, same area per device as before), which lowers the saturation voltage of xmp2.

Cascode block bench, `signoff sim` at each corner on the schematic of 5040412, which held the change (in brackets, the same bench on the rppd offset):

| corner | collector offset V | vce_min V | chain_margin V |
|---|---|---|---|
| tt | 0.653 (0.666) | 0.578 (0.589) | 0.474 (0.433) |
| slow_cold | 0.746 (0.507) | 0.666 (0.432) | 0.254 (0.511) |
| fast_hot | 0.510 (0.885) | 0.429 (0.790) | 0.625 (0.162) |
| fast_hot_low | 0.509 (0.725) | 0.412 (0.512) | 0.059 (-0.098) |
| fast_passives_slow | 0.522 (0.892) | 0.443 (0.799) | 0.647 (0.195) |
| slow_passives_fast | 0.739 (0.501) | 0.662 (0.430) | 0.249 (0.502) |

At slow_cold_high the block bench's DC operating point is not found with the kit-rppd PTAT source (it was with the ideal source); the whole-channel benches start from a supply ramp and are not affected. The shaper bench after trim, on 5040412, read THD 0.12/0.35 % (sine, 1 and 10 kHz) and 0.18/0.32 % (cosine) at tt, 0.13/0.36 and 0.18/0.32 % at slow_cold, and 0.29/0.46 and 0.12/0.22 % at fast_hot_low, the same as before the change within 0.01 %.

Tried first, on the old rppd offset at fast_hot_low: xmp1 to xmp4 at 160/2, 320/2 and 320/1 um gave chain margins of -73, -71 and -68 mV, because xmp2 out of triode carries its full current and raises the gate again; a plain Nx=1 diode gave -44 mV, Nx=4 -3 mV, Nx=4 with the 160/2 um mirror +31 mV.

## Why it was withdrawn
In the CI run of 5040412, the commit with this change, two of the 60 mismatch tester passes of the quadrature bench stopped with 'timestep too small' in the supply ramp (at 4.3 and 8.1 us, fast_hot sample 7 and slow_cold sample 2), both in xqc, the npn13G2 of the V/I's Vbe/R loop. Adding a device shifts the mismatch draws, so the samples that meet the start-up of that loop change with any edit; the loop's start-up is therefore still fragile in some draws (see the note on the Vbe/R loop's start), and with the old chain the 60 passes of the CI run of ddfe2bb had all finished. The schematic is back at the rppd offset and the 80 um by 4 um mirror, so at fast_hot_low the chain sits 98 mV into triode (block bench with the chip's PTAT source), listed as open. The Vbe-diode chain goes back in once the Vbe/R loop starts in every draw; the note on the Vbe/R loop's start has the lead (the stair decks' relaxed tolerance).
