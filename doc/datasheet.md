# luzquad datasheet

luzquad measures the in-phase and quadrature components of a vibration pickup's signal at the shaft frequency. You feed it the pickup, a ramp locked to the shaft reference and a PTAT bias current, and you read I and Q as the means of two differential outputs over an even number of whole reference cycles. It is a hard analog macro on IHP SG13G2 for a 3.0 to 3.6 V supply and -40 to 125 C, trimmed once at test and accurate to 1 percent of full scale.

## Design

The pickup voltage is turned into current at the input and stays a current until the outputs. A V/I converter of two cross-coupled sg13_hv PMOS differential pairs with a floating-voltage device gives a pair of tail currents I0 plus and minus the signal current. These currents are the tails of four Gilbert multiple-differential-pair shapers, each six npn13G2 positions on an rppd interbase ladder: two make the sine of the ramp phase and two the cosine. Because the signal is the tail current, each shaper's output is the product of the pickup and the shape. The A and B cores of each shaper take the two tails, and their collectors are cross-connected so that I0 cancels and only the product is left. Every npn13G2 stays below 1.5 V collector-emitter. Cascodes hold the 384 core transistors there. The V/I's Vbe/R transistor takes its collector current through a diode-connected hv NMOS, which keeps its collector just above its base, and the diode that offsets the cascode gates runs at its own Vbe. Two I/V amplifiers with R parallel C feedback deliver the outputs.

```
 INP/INN --[chopper]--> vi_converter --(I0 +/- Is, sine tails)------------------+
                             \--> qgain_trim --(cosine tails, QGAIN)-----------+
                                                                               |
 RAMPP/RAMPN --> quad_string --> shaper_core (sine A/B, cosine A/B) <----------+
                     ^               |  SP/SN, CP/CN
 IPTAT --> bias --> index_dac        v
                     |          shaper_cascode --[chopper swap]--> iv_amp (I) --> OUTIP/OUTIN
                     v                                        \--> iv_amp (Q) --> OUTQP/OUTQN
                  span_ref --> RSPANP/RSPANN
 REF, RSTN, TRIM_* --> luzquad_ctrl (chop, trim register) --> level_shift --> CHOP, codes; CHOPO, TRIM_SDO
```

The ramp spans one period of each ladder, so the Gilbert sum traces one period of a sine as the ramp rises. The ladders' far ends are offset by a current so that the cosine leads the sine by 90 degrees. A 5-bit current DAC scales the PTAT bias to set the index I R / VT, and span_ref gives the ramp generator the span that matches the ladder at every corner. The channel is chopped at every REF edge: the input is reversed ahead of the V/I converter and the outputs are swapped ahead of the I/V amplifiers, so the offset that HBT mismatch leaves in the shaper cores alternates in sign and cancels over an even number of cycles.

| block | what it does |
|---|---|
| bias | reference column and five cascoded copies of IPTAT |
| chopper | input reversal and output swap, driven by CHOP |
| vi_converter | V/I converter with its Vbe/R bias and the tail copies with the matched current subtracted |
| qgain_trim | cosine tail copies, scaled by QGAIN |
| quad_string | ladder end strings with the QUAD and PHASE taps |
| index_dac | tap, offset and return currents, scaled by INDEX |
| shaper_core | the four cores of 16 instances a position and their two ladders, drawn and extracted |
| span_ref | replica of the ladder for RSPANP-RSPANN |
| shaper_cascode | cascodes of the core collectors with their gate bias |
| iv_amp | I/V amplifier with R parallel C feedback and its common-mode loops |
| level_shift | 1.2 V logic to VDD |
| cascode_diode | offset of the cascode gate bias |
| luzquad_ctrl | chop toggle and trim register, synthesised onto the kit's cells |

The shaper core is drawn by a KLayout script as a common-centroid array of 384 npn13G2 with a ring of dummies and interleaved unit rppd ladder segments.

![Drawn shaper core](img/shaper_core_layout.png)

## Operating conditions

| parameter | value |
|---|---|
| analog supply VDD | 3.0 to 3.6 V |
| logic supply VDDD | 1.08 to 1.32 V, up before VDD passes 1 V |
| temperature | -40 to 125 C |
| reference frequency | 1 to 10 kHz |
| pickup full scale | 0.5 V peak differential, common mode 1.2 V |
| ramp | rising sawtooth, span at the pins equal to RSPANP-RSPANN, flyback 10 ns or less, common mode 1.2 V (1.05 to 1.4 V) |
| IPTAT | 10 uA at 27 C, proportional to absolute temperature over a kit rppd resistor |
| output load | 10 pF per side, 200 kohm differential |

The ramp generator must sense the RAMPP and RAMPN pins and regulate the span there. The ladders load each pin with about 80 uA, and a source resistance left outside the loop shortens the span, which raises the shapers' distortion by about 1.8 times the span error.

Bring VDDD up before VDD passes 1 V. The level shifters that carry the codes and the chop phase to the analog supply hold their outputs high until VDDD passes their thresholds. With both supplies ramped together every code bit and the chop read 1 for part of the ramp and then all change at once while the core starts up, a case that is not characterised.

## Operation

For a pickup input A sin(2 pi f t + phi), with t counted from a REF rising edge, the output means over an even number of whole reference cycles are

    I = G (A / 0.5 V) cos(phi)
    Q = G (A / 0.5 V) sin(phi)

G is the in-phase mean at full scale and 0 degrees, nominally 1 V differential. The ramp rises: RAMPP-RAMPN runs from -span/2 to +span/2 over a reference period and wraps at the REF rising edge. The instantaneous outputs carry the double-frequency term and swing to 2 V peak differential at full scale, so you must average over whole cycles. The Q output carries a short dip at each wrap while the chop edge settles, and the means over whole cycles include it.

The chop phase toggles at every REF rising edge and is shown on CHOPO. Average over an even number of cycles: over an odd number N the chopped core offset leaves S/N, where S is the one-cycle mean at zero input given under Distributions over the mismatch run. RSTN low sets the chop phase to 0, so an even count that starts at the first REF edge after reset always starts in the same phase.

## Trim

Four codes are set once, at 27 C and 3.3 V, and held over supply and temperature.

| code | bits | moves | range | step |
|---|---|---|---|---|
| INDEX | 5 | tap currents, so the ladder's period against RSPAN | plus or minus 4.5 % | 0.29 % |
| PHASE | 6 | offset of the sine's ladder | plus or minus 3 deg | 0.095 deg |
| QUAD | 5 | offset of the cosine's ladder against the sine's | 90 plus or minus 4 deg | 0.26 deg |
| QGAIN | 5 | ratio of the cosine cores' tail copies | plus or minus 6 % | 0.39 % |

The tester forces 16 DC ramp points at (k + 0.5)/16 - 0.5 of the span at the RAMPP/RAMPN pins, a DC input of plus full scale, and both chop states (one REF edge between them, read back on CHOPO), and reads both outputs. The trim procedure (`python3 -m luzquad.trim POINTS_FILE`) takes the 32 points. The mean of the two chop states removes the core offset, and what is left besides the shapes (the I/V amplifiers' offset) is a constant, which it takes out, so the points give the sine and cosine shapes. The procedure also takes a pass of 64 points at plus and minus full scale, from which the difference of the two input signs gives the shapes; on the 63 tester passes of the CI run of be60810 the two ways chose the same codes, with their figures within 0.00001 degree. From the first DFT bin of each shape it takes the sine's phase (PHASE), the phase difference less 90 degrees (QUAD) and the amplitude ratio (QGAIN), and INDEX from the span error of the sine fitted with a free period. It refuses a missing, repeated, non-finite or off-grid point and a shape without a fundamental.

The codes are held in the trim register, which resets to the mid codes (INDEX 16, PHASE 32, QUAD 16, QGAIN 16) with RSTN. The tester therefore takes its points right after reset, and then writes the codes:

| step | what the tester does |
|---|---|
| 1 | Power up, pulse RSTN low for 100 ns or more with TRIM_SCK low. |
| 2 | Force the 32 points at 27 C and 3.3 V and read OUTI and OUTQ at each. |
| 3 | Run the trim procedure on the points. |
| 4 | Shift the 21-bit frame in (21 periods with TRIM_LD low), then load it (one period with TRIM_LD and TRIM_SDI high). |
| 5 | Capture the held codes (one period with TRIM_LD high and TRIM_SDI low), shift them out over 20 more periods and compare the 21 bits read on TRIM_SDO with the frame. |

The register holds the codes only while VDDD is on, so the product must write them after every power-up.

### Trim register

| frame bits, first sent first | field |
|---|---|
| 1 to 5 | INDEX[4:0] |
| 6 to 11 | PHASE[5:0] |
| 12 to 16 | QUAD[4:0] |
| 17 to 21 | QGAIN[4:0] |

| TRIM_LD | TRIM_SDI | at each rising edge of TRIM_SCK |
|---|---|---|
| 0 | data | shift: the shift register moves up one place and takes TRIM_SDI |
| 1 | 1 | load: the held codes take the shift register |
| 1 | 0 | capture: the shift register takes the held codes |

TRIM_SDO shows the top bit of the shift register. Shifting never disturbs the held codes, so a frame can be shifted in while the channel runs, and only the load changes what the channel gets. `python3 -m luzquad.register frame INDEX=17,PHASE=34,QUAD=22,QGAIN=15` prints a frame and `parse` turns 21 read-back bits into codes.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply, ground |
| VDDD | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| INP, INN | input | pickup, 0.5 V peak differential full scale, common mode 1.2 V |
| RAMPP, RAMPN | input | rising differential sawtooth at the reference frequency, span equal to RSPANP-RSPANN; each pin sinks about 80 uA |
| RSPANP, RSPANN | output | span reference for the ramp generator, high-impedance load only |
| IPTAT | input | PTAT bias current, 10 uA at 27 C, sunk from the macro |
| REF | input | 1.2 V logic, rising edge at each ramp wrap |
| RSTN | input | 1.2 V logic, active-low reset of the chop phase and of the trim codes to mid codes |
| CHOPO | output | 1.2 V logic, present chop phase |
| TRIM_SCK | input | 1.2 V logic, trim register clock |
| TRIM_SDI, TRIM_LD | input | 1.2 V logic, serial data and operation of the trim register |
| TRIM_SDO | output | 1.2 V logic, top bit of the trim register's shift register |
| OUTIP, OUTIN | output | I, 2 V peak differential full scale, common mode VDD/2 |
| OUTQP, OUTQN | output | Q, as OUTI |

## Timing

| parameter | value |
|---|---|
| REF | rising edge at each ramp wrap, 2 ns edges in every bench |
| RSTN low | 100 ns or more, released with TRIM_SCK low one bit period or more before its next rising edge |
| TRIM_SCK period | 100 ns or more (10 MHz at most) |
| TRIM_SDI, TRIM_LD | change within 10 ns of the falling edge of TRIM_SCK |
| TRIM_SDO | valid 10 ns before the falling edge of TRIM_SCK |
| write and read back | 43 periods of TRIM_SCK, 4.3 us at 10 MHz |
| start-up | biases and output common modes within 1 % of final, with zero input, in the time given under Results, from the start of a 10 us supply ramp |

## Model

model/luzquad.va (module luzquad_model, compiled with OpenVAF into build/model/luzquad.osdi) is the signal path in equations: the V/I gain with its third-order term, the Gilbert sum of the six ladder positions with the index, the cores' base currents and the span error, the cross-connected cores with the chop, the phases and Q/I ratio that follow the code pins, and the I/V transimpedance with its R parallel C pole and offsets. Its ports are those of the channel with the four codes as 21 pins read against 0.6 V. The model benches fit its parameters at each corner from block runs after trim (the note on the signal path model lists which run gives each parameter), so a set of parameters stands for the trimmed channel at one corner and without mismatch. Use it for system simulation and for records too long for transistors.

## Results

Unless a row says otherwise, every figure is from one run of `.ci/run` on commit fb7065f in a fresh clone with an empty HOME (2026-12-26, 8 cores), in which signoff/luzquad.toml and signoff/shaper_core.toml both ended in SIGNOFF PASS. The netlist column says what was simulated: the transistor rows run every block from its schematic with the shaper core from its extracted layout, and the model rows run the Verilog-A model with parameters fitted from block runs at the same corner. Rows are after trim, except where they say untrimmed. A dash marks a corner that the row does not name.

| row | limit | tt | slow_cold | fast_hot | netlist |
|---|---|---|---|---|---|
| channel error at full scale, 0 and 120 degrees, 10 kHz (func_typ, func) | 1 % | 0.255 % | 0.249 % | 0.212 % | schematic, extracted core |
| in-phase reading G at full scale, 0 degrees (channel bench, reported) | | 0.974 V | 0.980 V | 0.925 V | schematic, extracted core |
| sine THD at 1 kHz / 10 kHz (thd_sin_1k, thd_sin_10k) | 0.5 % | 0.121 / 0.351 % | 0.130 / 0.357 % | 0.112 / 0.350 % | schematic, extracted core |
| cosine THD at 1 kHz / 10 kHz (thd_cos_1k, thd_cos_10k) | 0.5 % | 0.180 / 0.315 % | 0.183 / 0.322 % | 0.178 / 0.307 % | schematic, extracted core |
| quadrature error, worst of 20 samples (quad) | 0.5 deg | 0.200 deg | 0.246 deg | 0.189 deg | schematic, extracted core |
| quadrature error untrimmed, worst of 20 samples (quad_untrimmed, reported) | | 2.67 deg | 2.70 deg | 2.66 deg | schematic, extracted core |
| error at the pins from the DC shapes, 0 and 120 degrees, worst of 20 (pins) | 1 % | 0.323 % | 0.415 % | 0.533 % | schematic, extracted core |
| 2D-INLF of I / Q (inlf_i, inlf_q) | 1 % | 0.171 / 0.202 % | 0.195 / 0.224 % | 0.151 / 0.181 % | schematic, extracted core |
| vector magnitude error, 10 to 100 % input, 30 degree steps (mag_err, mag_err_stretch) | 1 % (stretch 0.3 %) | 0.051 % | 0.017 % | 0.010 % | model |
| absolute in-phase reading at full scale and 0 degrees (gain, reported) | | 0.975 V | 0.980 V | 0.925 V | model |
| model against transistors, in-phase output at 1 kHz (model_agree) | 0.2 % of full scale | 0.0078 % | 0.0081 % | 0.0203 % | model and schematic, extracted core |
| output offset I / Q, untrimmed, worst of 20 samples (offset_i, offset_q) | 10 mV | 1.28 / 1.70 mV | - | - | schematic, extracted core |
| differential loop phase margin of each I/V amplifier (pm_dm) | 55 deg | 69.0 deg | 70.3 deg | 67.2 deg | schematic, extracted core |
| output common-mode loop phase margin, worst of I and Q (pm_ocm) | 55 deg | 66.1 deg | 68.7 deg | 63.4 deg | schematic, extracted core |
| input common-mode loop phase margin, worst of I and Q (pm_icm) | 55 deg | 89.3 deg | 92.0 deg | 86.5 deg | schematic, extracted core |
| phase margin of every other loop, worst (pm_aux) | 55 deg | 66.1 deg | 68.7 deg | 63.4 deg | schematic, extracted core |
| phase margin of the V/I converter's Vbe/R bias loop (loop bench, in pm_aux) | 55 deg | 67.9 deg | 71.6 deg | 65.4 deg | schematic, extracted core |
| start-up of the biases and output common modes to 1 % of final, with zero input, from the supply ramp (startup) | 100 us | 10.1 us | 10.1 us | 10.1 us | schematic, extracted core |
| supply current (idd) | 2 mA | 1.32 mA | - | - | schematic, extracted core |
| move of the trimmed quadrature error from 27 C, no mismatch (quad_drift, reported) | | 0 deg | +0.011 deg | -0.012 deg | schematic, extracted core |
| collector-emitter voltage of every npn13G2, least to greatest (vce_max, greatest) | 1.5 V | 0.58 to 0.84 V | 0.67 to 0.93 V | 0.43 to 0.70 V | schematic, extracted core |
| largest emitter-over-base voltage of a core HBT at power-up (startup bench, reported) | | 1.34 V | 1.44 V | 1.15 V | schematic, extracted core |
| shaper core alone: worst sine or cosine THD at 1 and 10 kHz (thd of signoff/shaper_core.toml) | 0.5 % | 0.251 % | 0.231 % | 0.273 % | extracted block |
| logic bench failures / reset test unknown outputs (logic_bench, logic_reset) | 0 | 0 of 59 checks / 0 | - | - | RTL in d_cosim around the model; RTL and gates in Icarus |
| routing violations / worst setup / worst hold slack, slow and fast with 5 % derate (flow_*) | 0 / 0 ns / 0 ns | 0 / 8.51 ns / 0.154 ns | - | - | routed control logic |

The sine and cosine THD rows are the shaper's output currents at a DC full-scale input with the chop held (no chopper, the I/V amplifiers' virtual grounds held by sources), over one period, harmonics 2 to 10.

The same run caught every planted fault: the quadrature current returned through RAMPN (func_typ read 79.5 %), the cosine tail copies' fixed branches drawn with 15 fingers in place of 17 (mag_err read 5.5 to 6.6 %, QGAIN at its top code), the trim register shifting toward its low end (29 failed checks of the logic bench), and two crossed ladder taps in the drawn core (LVS).

The loop bench breaks each loop of both I/V amplifiers and the V/I converter's Vbe/R bias loop in the whole core and measures it by double injection (a series voltage and a shunt current, each in an AC run of its own), with the output load under Operating conditions, so both sides of every break keep their loads.

Records outside CI. The circuit of the CI run is that of be60810; only the order of the chip's netlist and the benches have changed since. `make channel-mismatch` (the whole channel at 10 kHz after trim over the 20 mismatch samples at tt, slow_cold and fast_hot) was cut short on be60810 when the machine restarted. Its 20 samples at tt read 0.149 to 0.510 % and its first 11 at slow_cold 0.137 to 0.512 % of their own in-phase readings; the rest were not run. On 28d176a, before the V/I's collector level shift and the I/V amplifiers' larger CMFB tail, the whole record read at most 0.565 % at tt, 0.552 % at slow_cold and 0.611 % at fast_hot (func_mismatch; G over the samples 0.913 to 1.042 V at tt). The record has not been run on the draws of the CI run. `make crossings` met the shaper and start-up rows at the four crossings of the ranges (slow and cold at 3.6 V, fast and hot at 3.0 V, and slow transistors with fast passives and the other way round), with the worst THD 0.46 % (sine at 10 kHz, fast and hot at 3.0 V), on 28d176a with start-up 10.04 to 10.10 us and on be60810 with start-up 10.06 to 10.19 us. Its cascode block bench finds no operating point at slow and cold with 3.6 V, an open item. The I/V amplifier's own loop bench, by double injection with the same output load, met 55 deg at the four crossings on 7ddcf6b (`signoff sim benches/records.toml iv_loop --corner CROSSING`): the worst margins are 63.6 deg for the output common-mode loop (fast and hot at 3.0 V), 65.7 deg for the differential loop (slow transistors with fast passives) and 86.1 deg for the input common-mode loop.

## Curves

![Channel waveforms](img/channel_tt.png)

The channel bench at tt: a 10 us supply ramp, then full-scale input at 10 kHz at 0 degrees and, from 310 us on, at 120 degrees.

![Trimmed DC shapes](img/shapes_tt.png)

The trimmed I and Q shapes of mismatch sample 1 at tt from the quadrature bench: 16 DC ramp points at plus full scale, the mean of both chop states.

![Magnitude error](img/magnitude_tt.png)

The model's vector magnitude error at tt over input level, one curve for each input phase.

The three plots are drawn by tools/plot_datasheet.py from the records of the CI run named under Results. The layout plot is drawn by layout/render.py from the shaper core's KLayout script.

## Distributions over the mismatch run

The quadrature bench runs 20 mismatch samples at each of tt, slow_cold and fast_hot, each trimmed by its own tester pass at 27 C and 3.3 V, and the offset bench 20 samples at tt at the mid codes, all on the tester's fixture (luzquad_core alone, its codes and chop state from sources, from its operating point; note on the tester's fixture). The core comes first in the chip's netlist, so each sample holds the same core as that sample of the whole chip, and these samples are new draws against those of earlier runs. Least, median and greatest of the 20:

| figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| quadrature error after trim | 0.013, 0.066, 0.200 deg | 0.006, 0.084, 0.246 deg | 0.002, 0.091, 0.189 deg |
| quadrature error untrimmed | 0.057, 1.48, 2.67 deg | 0.046, 1.48, 2.70 deg | 0.087, 1.49, 2.66 deg |
| error at the pins, 0 and 120 degrees | 0.066, 0.129, 0.323 % | 0.064, 0.163, 0.415 % | 0.027, 0.191, 0.533 % |
| sine DC-shape THD at the trimmed codes | 0.16, 0.26, 0.45 % | 0.14, 0.31, 0.50 % | 0.13, 0.26, 0.65 % |
| cosine DC-shape THD at the trimmed codes | 0.22, 0.79, 2.25 % | 0.20, 0.74, 2.28 % | 0.22, 0.84, 2.35 % |
| sine phase before / after trim, range | -1.76 to +1.31 / -0.05 to +0.07 deg | -1.77 to +1.33 / -0.10 to +0.08 deg | -1.75 to +1.30 / -0.13 to +0.05 deg |
| Q/I ratio before / after trim, range | 0.958 to 1.018 / 0.996 to 1.002 | 0.958 to 1.019 / 0.994 to 1.002 | 0.958 to 1.018 / 0.995 to 1.002 |
| codes chosen (INDEX, PHASE, QUAD, QGAIN), range | 9 to 20, 14 to 46, 7 to 30, 12 to 22 | 9 to 20, 13 to 46, 7 to 30, 12 to 22 | 9 to 20, 14 to 45, 7 to 29, 12 to 21 |

| figure at tt, mid codes | least | median | greatest |
|---|---|---|---|
| output offset I (over two cycles) | 0.01 mV | 0.49 mV | 1.28 mV |
| output offset Q (over two cycles) | 0.01 mV | 0.40 mV | 1.70 mV |
| one-cycle mean at zero input, I (S) | 3.5 mV | 57 mV | 145 mV |
| one-cycle mean at zero input, Q (S) | 3.1 mV | 54 mV | 183 mV |

No code reached the end of its range in any sample, no tester pass or evaluation stopped in the simulator, and every run started from the core's operating point.

## Noise

ngspice has no periodic noise analysis, so the noise of the chopped, ramped channel is an estimate. The noise bench (benches/noise.spice, `make noise`) holds the core still at one chop state (CHOP low) and one ramp point (a quarter of the span from its start, where the sine peaks and the cosine crosses zero), with every loop closed, and runs `.noise` from the I output to the pickup source. The pickup's 500 ohm legs are included in the input-referred figure. The bench also sums the share of every noise generator and checks that the generators add up to the total output noise within 2 percent, and that the rppd resistors show noise at every frequency.

The I and Q readings are means of the output over T = N / f whole reference cycles, which weight the input by a sine of the reference. White input noise of one-sided density e then gives an amplitude reading with a standard deviation of e / sqrt(T). The estimate below takes e as the input-referred density at the reference frequency, at the ramp point above, for all of the channel's noise.

| | tt | slow_cold | fast_hot |
|---|---|---|---|
| input-referred density at 1 kHz | 962 nV/rtHz | 875 nV/rtHz | 1076 nV/rtHz |
| input-referred density at 10 kHz | 381 nV/rtHz | 351 nV/rtHz | 422 nV/rtHz |
| rppd share of the output noise power at 1 kHz / 10 kHz | 2.0 / 7.7 % | 2.0 / 8.3 % | 2.2 / 7.2 % |
| standard deviation of the amplitude reading, 2 cycles at 1 kHz | 22 uV | 20 uV | 24 uV |
| the same, 2 cycles at 10 kHz | 27 uV | 25 uV | 30 uV |
| the same, 32 cycles at 10 kHz | 6.7 uV | 6.2 uV | 7.5 uV |

All figures are from `make noise` on commit be60810 (the schematic with the extracted shaper core). Even the largest figure, 30 uV, is 0.006 percent of the 0.5 V full scale. The input-referred density rises toward low frequencies as flicker noise. In the run of c2ba209 it read 11 uV/rtHz at 10 Hz at tt, flicker noise was 99.9 percent of the output noise at 10 Hz and 52 percent at 10 kHz, and at 10 Hz about half of it came from the PMOS common-mode sources at the sine collectors (xmq1, xmq2 of shaper_cascode) and 29 percent from the V/I converter's tail copies. Both sit between the input reversal and the output swap, so chopping moves their flicker noise away from DC, which a `.noise` run at one chop state does not show. The estimate is pessimistic for that part.

## Limits of the design

- The cosine keeps a step at the ramp wrap over mismatch. The HBT area draws leave a step where the ramp wraps. The sine crosses the wrap at its steepest slope, so INDEX absorbs its step, but the cosine crosses at its flat peak and its step stays. The cosine's DC-shape THD over the mismatch run reaches 1.96 to 1.97 % at the trimmed codes, against 0.18 % without mismatch. The THD rows of the specification are corner rows without mismatch. The lever is the number of instances per position, as one over its square root.
- Average over an even number of reference cycles. Over N odd cycles the chopped core offset leaves S/N, where S is the one-cycle mean at zero input: up to 149 mV (I) and 152 mV (Q) in the mismatch run at tt, so 50 and 51 mV over three cycles. CHOPO tells you which chop phase a cycle ran in.
- G moves with the corner. The in-phase reading at fast_hot is 5.1 % below tt in the channel bench, past the plan's plus or minus 5 percent, mostly through the rppd corner in the V/I's transconductance (note on the channel gain spread). The specification's figures are relative to G at the same corner, so you must calibrate G at the product's own temperature if you need absolute volts.
- The core HBTs see up to 1.44 V of reverse emitter-base bias at power-up (slow_cold; 1.48 V at the crossing of slow transistors with fast passives, make crossings on 28d176a), below the kit's 1.6 V check but above the design's aim of 1 V. It is listed as an open item.
- VDDD must come up before VDD passes 1 V (see Operating conditions).
- The trim register loses its codes without VDDD, so the product must write them after every power-up.
- The cascode gate-bias chain keeps 56 mV of margin at fast and hot with VDD at 3.0 V. At slow and cold with 3.6 V its block bench finds no operating point, so that margin is not shown, although the shaper and start-up benches meet their rows there.
- The vector magnitude error and the agreement of the model cover the model's equations, which the transistor rows check at 1 kHz full scale and 0 degrees at each corner (model_agree). The model has no mismatch.
