# luzquad

luzquad is a trimmed synchronous vector detector for machine monitoring, built as a hard analog macro on IHP SG13G2 for a 3.0 to 3.6 V supply and -40 to 125 C. It multiplies a vibration pickup's voltage by an on-chip sine and cosine of the shaft angle and delivers the in-phase (I) and quadrature (Q) products as two differential voltages. The means of the outputs over an even number of whole reference cycles are the I and Q components of the pickup signal at the shaft frequency.

The sine and cosine come from Gilbert multiple-differential-pair shapers of npn13G2 transistors on rppd interbase ladders, driven by a reference-locked ramp. The pickup signal enters as the tail currents of the shapers, so the path stays in the current domain from the V/I converter to the I/V amplifiers. The channel is chopped at the reference rate to cancel the offset that HBT mismatch leaves in the shaper cores.

## Block diagram

```
 INP/INN --[chopper]--> vi_converter --(20 uA +/- Is, sine tails)--------------+
                             \--> qgain_trim --(cosine tails, QGAIN)-----------+
                                                                               |
 RAMPP/RAMPN --> quad_string --> shaper_core (sine A/B, cosine A/B) <----------+
                     ^               |  SP/SN, CP/CN
 IPTAT --> bias --> index_dac        v
                     |          shaper_cascode --[chopper swap]--> iv_amp (I) --> OUTIP/OUTIN
                     v                                        \--> iv_amp (Q) --> OUTQP/OUTQN
                  span_ref --> RSPANP/RSPANN
 REF, RSTN --> luzquad_ctrl (chop toggle) --> level_shift --> CHOP;  CHOPO
```

## Results

The figures below are from one run of `.ci/run` on commit fb7065f in a fresh clone with an empty HOME (2026-12-26, 8 cores), with the shaper core extracted from its layout and every other block from its schematic, after trim unless stated. Both configurations ended in SIGNOFF PASS: signoff/luzquad.toml with every row met and every planted fault caught, and signoff/shaper_core.toml with no DRC error (the kit's KLayout deck; density and antenna rules not run on this cell), an LVS match, the THD row on the extracted block and the layout fault caught. doc/datasheet.md has every row with its distributions over the mismatch run and the noise estimate.

| row | limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| channel error at full scale, 0 and 120 degrees (func_typ, func) | 1 % | 0.25 % | 0.25 % | 0.21 % |
| sine THD at 1 kHz / 10 kHz (thd_sin_*) | 0.5 % | 0.12 / 0.35 % | 0.13 / 0.36 % | 0.11 / 0.35 % |
| cosine THD at 1 kHz / 10 kHz (thd_cos_*) | 0.5 % | 0.18 / 0.32 % | 0.18 / 0.32 % | 0.18 / 0.31 % |
| quadrature error, worst of 20 samples (quad) | 0.5 deg | 0.20 deg | 0.25 deg | 0.19 deg |
| quadrature error untrimmed, worst of 20 (quad_untrimmed) | | 2.67 deg | 2.70 deg | 2.66 deg |
| error at the pins from the DC shapes, worst of 20 (pins, own row) | 1 % | 0.32 % | 0.41 % | 0.53 % |
| 2D-INLF of I / Q (inlf_i, inlf_q) | 1 % | 0.17 / 0.20 % | 0.19 / 0.22 % | 0.15 / 0.18 % |
| vector magnitude error, model (mag_err, stretch 0.3 %) | 1 % | 0.051 % | 0.017 % | 0.010 % |
| in-phase reading at full scale and 0 degrees, model (gain) | | 0.975 V | 0.980 V | 0.925 V |
| model against transistors at 1 kHz (model_agree) | 0.2 % | 0.008 % | 0.008 % | 0.020 % |
| output offset I / Q, untrimmed, worst of 20 (offset_i, offset_q) | 10 mV | 1.28 / 1.70 mV | - | - |
| phase margins, differential / worst other loop (pm_dm, pm_aux) | 55 deg | 69.0 / 66.1 deg | 70.3 / 68.7 deg | 67.2 / 63.4 deg |
| phase margins, output / input common-mode loops (pm_ocm, pm_icm, own rows) | 55 deg | 66.1 / 89.3 deg | 68.7 / 92.0 deg | 63.4 / 86.5 deg |
| start-up of biases and output common modes to 1 % of final, zero input (startup) | 100 us | 10.1 us | 10.1 us | 10.1 us |
| largest npn13G2 collector-emitter voltage (vce_max, own row) | 1.5 V | 0.84 V | 0.93 V | 0.70 V |
| supply current (idd) | 2 mA | 1.32 mA | - | - |
| logic bench failures, reset test unknown outputs (logic_bench, logic_reset) | 0 | 0, 0 | - | - |
| flow violations, setup / hold slack at slow and fast (flow_*) | 0, 0 ns | 0, 8.51 / 0.154 ns | - | - |

The THD rows are the shaper's output currents at a DC full-scale input with the chop held, harmonics 2 to 10. The loop bench measures each loop by double injection in the whole core with the output load, and pm_aux holds the V/I's Vbe/R bias loop too (67.9, 71.6 and 65.4 deg).

The planted faults were caught in the same run: the quadrature current returned through RAMPN (func_typ), the cosine tail copies' fixed branches drawn short (mag_err), the trim register shifting toward its low end (logic_bench), and two crossed ladder taps in the drawn core (LVS). The whole run took 2137 s and 223.0 core-minutes (user 13311.9 s, system 67.0 s) on 8 cores (ci_time in signoff/pending). The run of be60810 took 617.0 core-minutes and did not finish within CI's 7200 s on 2 cores. Since then the tester's pass, the quadrature, surface, offset and agreement benches run the core alone on the tester's fixture, from its operating point, and the tester's pass takes plus full scale only (note on the tester's fixture). A run of 5045ed9 pinned to 2 cores (`taskset -c 0,1`) had the same benches, except the agreement bench on the whole chip and no breakpoints after the chop edge. In the 80 minutes before another run shared the machine, its quadrature bench's 123 runs took 53.7 s (evaluations) and 55.1 s (tester's passes) each, the channel 291 s, the surface 265 s and the shaper 98 s a corner. From those and the other benches' runs, this run's work comes to about 205 core-minutes on 2 cores, about 105 to 110 minutes with the serial steps, inside CI's 120-minute cut. That is an estimate, not a measured run. The core comes first in the chip's netlist, so every mismatch sample is a new draw against those of be60810.

Records outside CI. The circuit of the run above is that of be60810; only the order of the chip's netlist and the benches have changed. `make crossings` on be60810 met the shaper, start-up and loop rows at the four crossings (worst THD 0.46 %, sine at 10 kHz at fast_hot_low), and its cascode block bench still finds no operating point at slow_cold_high (cascode_chain_margin in signoff/pending; note on the runs at the crossings). `make channel-mismatch` on be60810 was cut short when the machine restarted. Its 20 samples at tt read 0.149 to 0.510 % and its first 11 at slow_cold 0.137 to 0.512 % of their own in-phase readings; the other samples at slow_cold and those at fast_hot were not run. On 28d176a, the circuit before the V/I's collector level shift and the I/V amplifiers' larger CMFB tail, the whole record read at most 0.565, 0.552 and 0.611 % (note on the channel error over the mismatch run). It has not been run on the draws of the run above.

The start-up bench prints the largest emitter-over-base voltage of any core HBT from the supply ramp through the first two ramp wraps (reverse_eb_v): 1.34, 1.44 and 1.15 V at tt, slow_cold and fast_hot, against an aim of 1 V and the kit's 1.6 V check, because the V/I's subtraction sources push the tail nodes up before the tail copies conduct (startup_reverse_bias in signoff/pending, three attempts). The channel's in-phase reading G moves from tt by -5.1 percent at fast_hot, past the plan's plus or minus 5 percent (note on the channel gain spread).

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply, ground |
| VDDD | supply | 1.2 V logic supply (1.08 to 1.32 V), up before VDD passes 1 V |
| INP, INN | input | pickup, 0.5 V peak differential full scale, common mode 1.2 V |
| RAMPP, RAMPN | input | rising differential sawtooth at the reference frequency (1 to 10 kHz), span at the pins equal to RSPANP-RSPANN, flyback 10 ns or less, common mode 1.2 V (1.05 to 1.4 V); the pins sink about 80 uA each |
| RSPANP, RSPANN | output | span reference for the ramp generator, high-impedance load only |
| IPTAT | input | PTAT bias current, 10 uA at 27 C, sunk from the macro |
| REF | input | 1.2 V logic, rising edge at each ramp wrap |
| RSTN | input | 1.2 V logic, active-low reset of the chop phase and the trim codes (to mid codes) |
| CHOPO | output | 1.2 V logic, present chop phase |
| OUTIP, OUTIN | output | I, 2 V peak differential full scale, common mode VDD/2 |
| OUTQP, OUTQN | output | Q, as OUTI |
| TRIM_SCK | input | 1.2 V logic, trim register clock, 10 MHz at most, sampled on its rising edge |
| TRIM_SDI, TRIM_LD | input | 1.2 V logic, serial data and operation of the trim register |
| TRIM_SDO | output | 1.2 V logic, top bit of the trim register's shift register |

## Trim

The four codes are set once, at 27 C and 3.3 V, and held over supply and temperature.

| code | bits | moves | range | step |
|---|---|---|---|---|
| INDEX | 5 | tap currents, Iq and Ip together, so the ladder's period against RSPAN | plus or minus 4.5 % | 0.29 % |
| PHASE | 6 | offset of the sine's ladder (Ip at a tap of its far string, an equal Ip at the middle of its near string) | plus or minus 3 deg | 0.095 deg |
| QUAD | 5 | offset of the cosine's ladder against the sine's (Iq at a tap of its near string) | 90 plus or minus 4 deg | 0.26 deg |
| QGAIN | 5 | ratio of the cosine cores' tail copies | plus or minus 6 % | 0.39 % |

The tester forces 16 DC ramp points at (k + 0.5)/16 - 0.5 of the span at the RAMPP/RAMPN pins, a DC input of plus full scale, and both chop states (one REF edge between them, read back on CHOPO), and reads both outputs. The trim procedure takes the 32 points (or 64, with minus full scale too) and prints the codes:

    python3 -m luzquad.trim POINTS_FILE [--used INDEX=16,PHASE=32,QUAD=16,QGAIN=16]

The codes are held in the trim register of the control logic, which resets to the mid codes (INDEX 16, PHASE 32, QUAD 16, QGAIN 16) and is written and read through TRIM_SCK, TRIM_SDI, TRIM_LD and TRIM_SDO. A frame is 21 bits, sent first bit first: INDEX[4:0], PHASE[5:0], QUAD[4:0], QGAIN[4:0]. Each rising edge of TRIM_SCK shifts TRIM_SDI in while TRIM_LD is low; with TRIM_LD high it loads the held codes from the shift register when TRIM_SDI is 1, and captures the held codes into the shift register when TRIM_SDI is 0. TRIM_SDI and TRIM_LD change with the falling edge of TRIM_SCK.

The tester runs the trim as follows:

| step | what the tester does |
|---|---|
| 1 | Power up, pulse RSTN low (100 ns or more) with TRIM_SCK low. The register holds the mid codes. |
| 2 | Force the 32 points below at 27 C and 3.3 V and read OUTI and OUTQ at each. |
| 3 | Run the trim procedure on the points; it prints the four codes. |
| 4 | Shift the frame in (21 periods, TRIM_LD low), then one period with TRIM_LD and TRIM_SDI high to load it. |
| 5 | One period with TRIM_LD high and TRIM_SDI low to capture, then 20 more with TRIM_LD low, reading TRIM_SDO at the end of each of the 21 periods from the capture on, and check the frame read back. |

Steps 4 and 5 take 43 periods of TRIM_SCK, 4.3 us at 10 MHz. `python3 -m luzquad.register frame INDEX=17,PHASE=34,QUAD=22,QGAIN=15` prints a frame, `parse` turns 21 read-back bits into codes, and `pwl` writes the sequence as ngspice sources. The note on the trim register has the timing and the logic bench that checks it. The register holds the codes only while the supply is on, so the product must load them at every power-up.

The file holds one point a line, `fraction signal chop out_i out_q`. The procedure refuses a missing, repeated, non-finite or off-grid point, a level that is not full scale, a chop state other than 0 or 1, and a shape without a fundamental, and a part whose code would leave its range can't be trimmed. The benches measure such a part at the ends of its codes, so that its rows fail with a figure. Every bench taken after trim (quadrature, channel, shaper, surface, model, agreement) runs luzquad/trimmed.py, which simulates the tester's pass at 27 C and 3.3 V on the corner's process and sample, trims, and then simulates the bench at the corner with the codes it chose. The tester's pass, and the quadrature and surface benches, run on the tester's fixture (benches/tester_fixture.spice): luzquad_core alone, with its codes and chop state from sources at 0 or VDD, as the level shifters give them, stepped through the points from its operating point. The offset and agreement benches run the core on the same fixture with its ramp and chop running. The channel bench runs the whole chip from the supply ramp, with the codes shifted into the trim register and loaded during the ramp; the shaper bench runs the shaper with its codes from sources, and the model bench fits the model from block decks at the chosen codes. The benches of one run that start from the same tester's pass (same netlist, process and sample) share it: the first runs it and the others take its record. The core comes first in the chip's netlist, so a mismatch sample of the whole chip holds the same core as that sample of the tester's fixture. The offset bench and the untrimmed quadrature figure stay at the mid codes.

## Phase and sign

The ramp rises: RAMPP-RAMPN runs from -span/2 to +span/2 over a reference period and wraps at the REF rising edge. For a pickup input A sin(2 pi f t + phi), with t counted from a REF rising edge, the output means are

    I = G (A / 0.5 V) cos(phi)
    Q = G (A / 0.5 V) sin(phi)

where G is the in-phase mean at full scale and 0 degrees, nominally 1 V differential. The instantaneous outputs carry the double-frequency term, so at full scale they swing to 2 V peak differential. Average over an even number of whole cycles: over an odd number N the chopped core offset leaves S/N, and CHOPO tells which chop phase a cycle ran in.

## Building and testing

You need the IHP SG13G2 kit under PDK_ROOT, xschem, ngspice with d_cosim and Icarus Verilog, OpenVAF, Yosys, OpenROAD-flow-scripts under FLOW_HOME, Python 3 with NumPy, KLayout with its Python module (PYTHON_EXE names that Python), Magic, netgen and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner and the mismatch samples, and holds each figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

The test command is

    make test

It netlists every schematic with xschem, compiles the control logic for d_cosim and maps it onto the kit's cells for the reset test, compiles the Verilog-A model with OpenVAF, draws the shaper core with its KLayout script and writes the core's simulation netlist from signoff's extraction, runs the unit tests with pytest, prints `signoff/pending` and then runs `signoff run` on each configuration in `signoff/`. `.ci/run` installs what it needs and calls it. To work on one bench at one corner, run for example

    make all
    signoff sim signoff/luzquad.toml channel --corner tt

Two configurations are signed off: signoff/luzquad.toml (kind models, the whole channel on transistors with the drawn core extracted) and signoff/shaper_core.toml (kind analog, the drawn core with DRC, LVS, extraction and its THD row). Records too long for CI are make targets: `make crossings` runs each block's shortest bench at the four crossings of the ranges in benches/records.toml, `make channel-mismatch` runs the whole channel after trim over the 20 mismatch samples, and `make noise` runs the noise bench at three corners. `make compare-netlists REFERENCE=DIR` compares the leaf netlists with those in DIR, device by device and in order (the drawn shaper core in any order, because it is simulated from its layout).

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic and symbol each |
| spice/ | luzquad_shaper, luzquad_core and luzquad, the levels above the leaf cells |
| rtl/ | luzquad_ctrl, the control logic with the trim register in SystemVerilog |
| model/ | luzquad_model, the signal path in Verilog-A |
| flow/ | the settings and constraints of the OpenROAD flow of the control logic |
| benches/ | ngspice benches of the rows, their fixtures and bench instruments; benches/blocks/ holds the block design benches, benches/model/ the block and model decks of the model benches, benches/logic/ the reset test and the logic bench |
| luzquad/ | the trim procedure, the trim register's frames, the runner of the benches taken after trim, the model's fit and benches, the logic bench, the flow script, and the measurement code that turns bench records into figures |
| tests/ | pytest tests of the product code, and the planted faults |
| layout/ | the KLayout script that draws shaper_core, and the configuration make extracts it with |
| tools/ | the simulation netlist of the drawn core, the netlist comparison, the datasheet plots, the wall and CPU timer that CI prints with, and the CPU table of a sign-off run |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
