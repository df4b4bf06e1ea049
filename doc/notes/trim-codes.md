# Trim codes in the shaper section

Four codes set the shaper section at 27 C, and every one of them is a ratio of like devices or like resistor units, so a code found at 27 C holds over temperature. INDEX scales the eight tap currents, Iq and Ip together against the untrimmed span current. QUAD moves the tap at which Iq enters the cosine's near string, and PHASE the tap at which Ip enters the sine's far string. QGAIN sets the cosine tail copies against the sine tail copies.

## Strings

Each of the four end strings, and both string replicas in span_ref, is one 2 kohm ladder unit at the ladder end, a fine block of 63 rppd segments of 16.6 ohm (63.6u by 3.8u) and two ladder units to the ramp pin. At 3.8 um the two contact heads are 6.4 percent of a segment, against 1.7 percent in a ladder unit, so a fine segment's temperature coefficient sits about 53 ppm/K below the ladder's. Segments of 123u by 7.6u halved that but slowed the ladder ends at the flyback (see the note on the string width and the flyback). The former 6u by 0.5u segments were 35 percent contact and sat 370 ppm/K below it.

QUAD uses every second tap of the cosine's near string (32 taps, 33.3 ohm apart) and PHASE every tap of the sine's far string (64 taps, 16.6 ohm apart). A second Ip (IPMID) enters the sine's near string at tap 32, the position that PHASE code 32 selects in the far string, so mid code turns nothing. Iq is returned at CFAR, and the two Ip currents at SNEAR and SFAR, so no offset current leaves through the ramp pins and the string resistance seen by the ramp is the same at every code.

## Offset currents

The trimmed and plain references, the tap sources, Iq, Ip and ISPAN are hv PMOS at L = 8u and one current density (20u per 10 uA), cascoded from VCP. Each return is a copy of its own source into an NMOS diode at L = 16u with 1:1 sinks of the same size. The INDEX code current is built from 1u/8u PMOS units (a 32-unit diode, bits of 1 to 16 units and a 16-unit half step), fed by 3 of the 32 fingers of the input diode.

| device | current at 27 C | gm/ID at 27 C | gm/ID at 125 C |
|---|---|---|---|
| Iq, Ip, tap and span sources (PMOS, L 8u) | 28.3, 21.0, 19.2, 38.5 uA | 3.57 | 2.62 |
| Iq and Ip returns (NMOS, L 16u) | 28.3, 21.0 uA | 3.93 | 2.85 |

## Q gain

qgain_trim holds the cosine tail copies. Each sinks 17/16 of its quad output current through a fixed branch and sends 1/8 through a feed branch into a PMOS diode of 32 units (2u/8u). A permanent unit and the units of every clear QGAIN bit return (32 - code)/256 of the quad output to the tail, and a set bit dumps its units to VSS. The cosine tail is therefore (240 + code)/256 of the sine tail. Every NMOS of the tail mirrors, in vi_converter and in qgain_trim, is a stack of two 5u/2u fingers in series, so the fixed and feed branches are like devices of the quad output diodes and the sine copies. The subtracted 45 uA is not scaled, so the cosine's I0 moves from 16 to 24 uA over the code range.

## Ports

luzquad_core takes `VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN INDEX0..INDEX4 QUAD0..QUAD4 PHASE0..PHASE5 QGAIN0..QGAIN4 CHOP` in this order, and luzquad takes PHASE0..PHASE5 and QGAIN0..QGAIN4 after QUAD4. The ports added to the leaf cells are:

| cell | port | meaning |
|---|---|---|
| quad_string | IP | Ip from index_dac, steered by PHASE into the far sine string |
| | IPMID | second Ip, into tap 32 of the near sine string |
| | PHASE0..PHASE5 | phase code, PHASE0 the LSB, 0 or VDD |
| index_dac | IP, IPMID | the two Ip sources, 21.0 uA each at 27 C |
| | IPRETN, IPRETF | their NMOS returns; connect to SNEAR and SFAR |
| vi_converter | GA, GB | gates of the quad output mirrors (two-finger stacks) |
| | VCN | NMOS cascode gate of the tail copies |
| | PC | PMOS cascode gate of the subtract units |
| qgain_trim | GA, GB, VCN, PC | from vi_converter |
| | TCA, TCB | cosine tails, sunk |
| | QGAIN0..QGAIN4 | Q gain code, QGAIN0 the LSB, 0 or VDD |

vi_converter no longer sinks TCA and TCB; it only sources the subtracted 45 uA into them, and luzquad_shaper places qgain_trim.

## Code steps

Measured with the quadrature testbench at tt without mismatch (signoff sim with --at on the code parameters of benches/codes.spice), the other codes at mid scale. INDEX is taken from the ratio of a tap current to ISPAN in an operating point of luzquad_core at tt, because the testbench gives no span figure.

| code | figure | at code 0 | step 0 to 1 | step at mid | step at the top | at top code | a higher code |
|---|---|---|---|---|---|---|---|
| INDEX | tap current against ISPAN | -4.76 % | 0.300 % | 0.296 %, 0.295 % | 0.294 % | +4.43 % | raises the tap currents |
| QUAD | skew | -4.136 deg | 0.258 deg | 0.258 deg, 0.258 deg | 0.258 deg | +3.868 deg | turns the cosine ahead |
| PHASE | sine phase | +3.065 deg | -0.096 deg | -0.096 deg, -0.096 deg | -0.096 deg | -2.982 deg | turns the sine back |
| QGAIN | Q/I ratio | 0.9384 | 0.386 % | 0.382 %, 0.39 % | 0.38 % | 1.0577 | raises the Q amplitude |

Mid codes give a skew of -0.005 degree, a sine phase of -0.007 degree and a ratio of 1.0000. Over its whole range PHASE moves the cosine's phase by under 0.001 degree and the ratio by 0.01 percent, QUAD moves neither the sine phase nor the ratio, and QGAIN moves the skew by 0.013 degree and the sine phase by none. Because the skew is taken against the sine, it moves with PHASE step for step.

## Temperature

At mid codes and without mismatch, the quadrature testbench reads:

| run | skew, deg | sine phase, deg | Q/I ratio |
|---|---|---|---|
| tt, 3.3 V, 27 C | -0.005 | -0.007 | 1.0000 |
| tt, 3.3 V, 125 C | +0.008 | -0.030 | 1.0003 |
| tt, 3.3 V, -40 C | +0.010 | -0.004 | 0.9997 |
| fast_hot | +0.002 | -0.032 | 1.0000 |
| slow_cold | +0.016 | -0.009 | 1.0001 |

Before this rework the skew moved by -0.33 degree from 27 to 125 C. In an operating point at tt, the INDEX range moves by 0.01 percent at either end from 27 to 125 C, and Iq and Ip against a tap current by 0.01 percent.
