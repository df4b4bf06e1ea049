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

The figures below are from one run of `.ci/run` on commit 2f602ef in a fresh clone with an empty HOME (2026-12-25, on 8 cores, nothing else running), with the shaper core extracted from its layout and every other block from its schematic, after trim unless stated. In that run signoff/luzquad.toml ended in SIGNOFF OPEN: every row below was measured, and what failed are the rows of the model, the logic and its flow, which are not built yet and stand in signoff/pending. No stair deck of the run stopped. Later commits change the README, the notes, the design review and signoff/pending only.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| channel error at full scale, 0 and 120 degrees (func_typ, func) | 1 % | 0.25 % | 0.25 % | 0.21 % | met |
| sine THD at 1 kHz / 10 kHz (thd_sin_*) | 0.5 % | 0.12 / 0.35 % | 0.13 / 0.36 % | 0.11 / 0.35 % | met |
| cosine THD at 1 kHz / 10 kHz (thd_cos_*) | 0.5 % | 0.18 / 0.32 % | 0.18 / 0.32 % | 0.18 / 0.31 % | met |
| quadrature error after trim, worst of 20 samples (quad) | 0.5 deg | 0.16 deg | 0.16 deg | 0.21 deg | met |
| quadrature error at mid code, 27 C and 3.3 V, worst of 20 (quad_untrimmed) | | 1.84 deg | 1.85 deg | 1.85 deg | reported |
| error at the pins from the trimmed DC shapes, worst of 20 (pins, own row) | 1 % | 0.32 % | 0.42 % | 0.46 % | met |
| move of the trimmed quadrature error from 27 C, no mismatch (quad_drift) | | 0 | +0.011 deg | -0.012 deg | reported |
| 2D-INLF of I / Q (inlf_i, inlf_q) | 1 % | 0.17 / 0.20 % | 0.19 / 0.22 % | 0.15 / 0.18 % | met |
| output offset I / Q, worst of 20 samples, mid codes (offset_i, offset_q) | 10 mV | 2.45 / 1.27 mV | - | - | met |
| phase margins, differential / worst other loop (pm_dm, pm_aux) | 55 deg | 71.1 / 67.5 deg | 72.2 / 69.2 deg | 69.4 / 65.5 deg | met |
| start-up to 1 % of final (startup) | 100 us | 10.1 us | 10.0 us | 10.0 us | met |
| supply current (idd) | 2 mA | 1.28 mA | - | - | met |
| DC-shape THD over the mismatch run, sine / cosine, range of 20 (reported) | | 0.10 to 0.42 / 0.17 to 1.31 % | 0.13 to 0.60 / 0.19 to 1.28 % | 0.14 to 0.47 / 0.17 to 1.36 % | reported |

In the same run the planted circuit fault (the quadrature current returned through RAMPN instead of the cosine ladder's far end) was caught (298 s). signoff/shaper_core.toml ended in SIGNOFF PASS in 25 s: no DRC error with the kit's KLayout deck (density and antenna rules not run on this cell), LVS match, capacitance extraction, both THD rows on the extracted block at every corner without mismatch, and the planted layout fault (two ladder taps crossed) caught by LVS. The whole run took 3698 s (62 minutes) and 434.6 core-minutes (user 25986.6 s, system 89.2 s), over the budget of 200 core-minutes (ci_time in signoff/pending; note on the CPU of a CI run). Against the CI run of b09cc4c, the circuit before, made on the same machine in the same session (2821 s, 322.9 core-minutes), the offset rows fell from 6.7 / 3.6 mV to 2.45 / 1.27 mV and the worst phase margins by 0.6 to 1.8 deg, as the I/V amplifiers' input devices grew, and the worst figure of every other row moved by no more than 0.025 points (the note on the CPU of a CI run has every row side by side). The CPU rose because the quadrature deck now runs at reltol 1e-4: at 1e-3 its tester pass of tt sample 15 stops in the supply ramp on this circuit (note on the stair decks' time points).

The channel's in-phase reading G moves from tt by about -5 percent at fast_hot, past the plan's plus or minus 5 percent; the largest term is the rppd corner in the V/I's transconductance (see the channel gain spread note).

Two records outside CI. `make channel-mismatch` on the benches of dfbc457 ran the whole channel after trim over the 20 mismatch samples at tt, slow_cold and fast_hot, with the shaper core extracted: every sample read within 1 % of its own in-phase reading, worst 0.565 % at tt (sample 12), 0.552 % at slow_cold (sample 13) and 0.611 % at fast_hot (sample 18); sample 18, which read 1.12 % at tt before the I/V amplifiers' change, read 0.548 %. Its tester pass of tt sample 15 stopped at reltol 1e-3 and ran again, so signoff voided that run and the record's row reads 'not measured' at tt; the CI run of 2f602ef chose the same codes in all 63 tester passes, so the record holds for the tree (note on the channel error over the mismatch run). `make crossings` on d1b4176 met the shaper, start-up and loop rows at all four crossings (worst THD 0.46 %, sine at 10 kHz at fast_hot_low; start-up 10.0 to 10.1 us; pm_dm 67.6 deg worst), and the cascode block bench read the gate-bias chain +56 mV out of triode at fast_hot_low, where it was 98 mV into triode before; at slow_cold_high that bench finds no operating point, on this circuit as on the one before (cascode_chain_margin in signoff/pending; note on the runs at the crossings).

The start-up bench prints the largest emitter-over-base voltage of any core HBT from the supply ramp through the first two ramp wraps (reverse_eb_v): 1.34, 1.44 and 1.15 V at tt, slow_cold and fast_hot in the run above, and 1.48 V at the crossing slow_passives_fast, against an aim of 1 V and the kit's 1.6 V check, because the V/I's subtraction sources push the tail nodes up before the tail copies conduct. Three fixes were tried (one made tester passes stop in the simulator, a second kept the shapers' collector common modes from settling at fast_hot, and thick-oxide clamps from the tail nodes to the ramp pins left 1.01 V at slow_cold in scratch runs and are not in the tree yet); the fault is listed in signoff/pending, and a row that holds it below 1 V is to come with its fix (note on the tail nodes at power-up). The 'timestep too small' stops of the stair decks came in the supply ramp at reltol 1e-3, in a different mismatch draw for each change of the deck's time points; the quadrature deck now runs at the configuration's reltol (note on the stair decks' time points).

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

The tester forces 16 DC ramp points at (k + 0.5)/16 - 0.5 of the span at the RAMPP/RAMPN pins, a DC input of plus and minus full scale, and both chop states (one REF edge between them, read back on CHOPO), and reads both outputs. The trim procedure takes the 64 points and prints the codes:

    python3 -m luzquad.trim POINTS_FILE [--used INDEX=16,PHASE=32,QUAD=16,QGAIN=16]

The codes are held in the trim register of the control logic, which resets to the mid codes (INDEX 16, PHASE 32, QUAD 16, QGAIN 16) and is written and read through TRIM_SCK, TRIM_SDI, TRIM_LD and TRIM_SDO. A frame is 21 bits, sent first bit first: INDEX[4:0], PHASE[5:0], QUAD[4:0], QGAIN[4:0]. Each rising edge of TRIM_SCK shifts TRIM_SDI in while TRIM_LD is low; with TRIM_LD high it loads the held codes from the shift register when TRIM_SDI is 1, and captures the held codes into the shift register when TRIM_SDI is 0. TRIM_SDI and TRIM_LD change with the falling edge of TRIM_SCK.

The tester runs the trim as follows:

| step | what the tester does |
|---|---|
| 1 | Power up, pulse RSTN low (100 ns or more) with TRIM_SCK low. The register holds the mid codes. |
| 2 | Force the 64 points below at 27 C and 3.3 V and read OUTI and OUTQ at each. |
| 3 | Run the trim procedure on the points; it prints the four codes. |
| 4 | Shift the frame in (21 periods, TRIM_LD low), then one period with TRIM_LD and TRIM_SDI high to load it. |
| 5 | One period with TRIM_LD high and TRIM_SDI low to capture, then 20 more with TRIM_LD low, reading TRIM_SDO at the end of each of the 21 periods from the capture on, and check the frame read back. |

Steps 4 and 5 take 43 periods of TRIM_SCK, 4.3 us at 10 MHz. `python3 -m luzquad.register frame INDEX=17,PHASE=34,QUAD=22,QGAIN=15` prints a frame, `parse` turns 21 read-back bits into codes, and `pwl` writes the sequence as ngspice sources. The note on the trim register has the timing and the logic bench that checks it. The register holds the codes only while the supply is on, so the product must load them at every power-up.

The file holds one point a line, `fraction signal chop out_i out_q`. The procedure refuses a missing, repeated, non-finite or off-grid point, a level that is not full scale, a chop state other than 0 or 1, and a shape without a fundamental, and a part whose code would leave its range can't be trimmed. The benches measure such a part at the ends of its codes, so that its rows fail with a figure. Every bench taken after trim (quadrature, channel, shaper, surface) runs luzquad/trimmed.py, which simulates the tester's pass at 27 C and 3.3 V on the corner's process and sample, trims, and then simulates the bench at the corner with the codes it chose, shifted into the trim register and loaded during the supply ramp. The offset bench and the untrimmed quadrature figure stay at the mid codes.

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
