# Shaper array

The shaper array is four leaf cells: shaper_core (the four Gilbert cores and their two rppd ladders), quad_string (the four end strings and the quadrature tap tree), index_dac (tap currents, Iq, its return and the span current) and span_ref (the span replica). The ladders, the strings and the span replica share one rppd geometry (unit 2u by 15.21u, fine unit 63.6u by 3.8u), so a change to it must be drawn in shaper_core, quad_string and span_ref alike; netlist with make afterwards.

## Design

The strings, the tap trees and the index DAC described below are those of the first channel. They have since been reworked for the PHASE and QGAIN trims, with 63 fine units of 16.6 ohm a string; the trim code note describes the present cells.

Each ladder is five segments of 4 kohm, each segment two series units of 2 kohm (rppd, 2 um by 15.21 um, 0.19 percent sheet sigma per unit). Each end string is one unit at the ladder end, a fine block of 31 segments of 33.3 ohm (6 um by 0.5 um) and two units to the ramp pin, so Rs = 7.03 kohm and k = 5R/(5R+2Rs) = 0.587. All four strings and both string replicas in span_ref carry the same fine block, tapped or not, so they match in value and temperature coefficient.

Iq is sourced into the cosine's near string at one of the 32 fine-block taps (QUAD = 0 is nearest RAMPP) through a five-level tree of hv PMOS switches, QUAD4 at the root. Its return IQRET sinks the same current from CFAR. The two halves turn the cosine ladder by +2.5 EB together and their common-mode lifts cancel. Only the source current flows through the switches, and the string resistance is the same at every code.

The index DAC mirrors IB_DAC into a trimmed and an untrimmed cascoded PMOS reference. The trimmed reference is IB + (code - 16) IB/512 (code current from an IB/16 binary DAC, less a fixed half step), so code 16 is nominal and the range is -3.1 to +2.9 percent in steps of 0.195 percent. Taps (1.94 x reference), Iq (2.81 x) and the IQRET copy follow the trimmed reference, and ISPAN (2 x 1.94 x, plus 0.08 percent for the THD optimum) follows the untrimmed one.

## Ports

| cell | port | meaning | level at 27 C (range over corners) |
|---|---|---|---|
| shaper_core | VSS | ground, npn substrate, rppd body | 0 V |
| | SNEAR, SFAR | sine ladder ends, position 0 and 5 bases | 1.64 V at mid ramp, +-0.39 V differential over a period |
| | CNEAR, CFAR | cosine ladder ends | as the sine, offset by +2.5 EB differential |
| | ST1..ST4, CT1..CT4 | interior taps, receive 19.8 uA each | 1.8 to 1.9 V (up to 2.03 V at fast_hot) |
| | TSA, TCA | core A emitters, sink I0+Is | 1.20 V (0.96 to 1.63 V) |
| | TSB, TCB | core B emitters, sink I0-Is | as TSA |
| | SP, SN, CP, CN | collector sums, draw up to 2 I0 each | must stay 2.03 to 2.46 V; bench holds 2.2 V |
| quad_string | VDD, VSS | supply | 3.0 to 3.6 V |
| | RAMPP, RAMPN | ramp pins, sink 2 x 38.8 uA each | common mode 1.35 V, span RSPANP-RSPANN (1.35 V) |
| | SNEAR..CFAR | to the ladder ends | as above |
| | IQ | Iq input from index_dac, 28.7 uA sourced | 1.80 V (up to 2.19 V at fast_hot) |
| | QUAD0..QUAD4 | quadrature code, QUAD0 the LSB, 3.3 V logic | 0 or VDD |
| index_dac | VDD, VSS | supply | |
| | IB_DAC | 10 uA PTAT sourced into the NMOS diode | about 0.9 V |
| | INDEX0..INDEX4 | index code, INDEX0 the LSB, 3.3 V logic | 0 or VDD |
| | ST1..CT4 | tap currents sourced, 19.79 uA at code 16 | 1.75 to 2.03 V |
| | IQ | Iq sourced, 28.67 uA at code 16 | |
| | IQRET | Iq return, NMOS sink; connect to CFAR | about 1.45 V |
| | ISPAN | untrimmed span current, 39.58 uA sourced | 1.82 V (up to 2.42 V) |
| span_ref | VDD, VSS | supply | |
| | ISPAN | span current input | RSPANP plus 2 mV |
| | RSPANP, RSPANN | span reference, high-impedance load only | 1.82 V and 0.48 V (0.37 V cold, 2.42 V hot) |

## Figures

From benches/blocks/shaper_dc.spice, schematic, mid codes, 64 points over one period, Is = +-12 uA, collectors at 2.2 V:

| figure | tt | slow_cold | fast_hot | fast_hot at 3.0 V |
|---|---|---|---|---|
| eta | 0.381 | 0.387 | 0.371 | 0.368 |
| sine THD, percent | 0.117 | 0.139 | 0.108 | 0.123 |
| cosine THD, percent | 0.137 | 0.147 | 0.126 | 0.123 |
| quadrature angle - 90, degrees | -0.017 | -0.057 | -0.075 | -0.079 |
| QUAD = 0 and 31, degrees | -4.10, +3.81 | -4.11, +3.74 | -4.14, +3.74 | -4.15, +3.73 |
| Vce min and max, V | 0.91, 1.04 | 1.15, 1.24 | 0.57, 0.73 | 0.57, 0.73 |
| effective beta | 689 | 723 | 1207 | 1207 |

A DC sweep of 64 points takes about 3.9 s. Base currents take 0.15 percent of the tails, and each npn13G2 carries at most 2 uA, far below high injection.

## Known limits

Mismatch leaves a step at the ramp wrap that the index trim removes only from the sine; the cosine THD stays near 1.1 percent with 16 devices per position. The kit's rppd model prints vmax warnings for the cosine ladder and strings, whose terminals sit about 2 V above the body. The eta moves from 0.387 to 0.368 over the corners.
