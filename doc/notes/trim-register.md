# Trim register and the flow of the control logic

luzquad_ctrl holds the four trim codes in a 21-bit register that a production tester writes and reads through four 1.2 V pins. Everything in the register runs on TRIM_SCK: a shift register takes the frame bit by bit, and a load copies it into the held codes that drive the channel. Shifting never disturbs the held codes, so you can shift a frame in while the channel runs. The chop toggle runs on REF alone.

## Pins

| pin | direction | use |
|---|---|---|
| RSTN | input | asynchronous reset, active low |
| TRIM_SCK | input | register clock, 10 MHz at most, sampled on its rising edge |
| TRIM_SDI | input | serial data while TRIM_LD is low, the operation while it is high |
| TRIM_LD | input | low to shift, high for a load or a capture |
| TRIM_SDO | output | the top bit of the shift register |

## Frame

A frame is sent first bit first, each code from its most significant bit:

| frame bits | code |
|---|---|
| 1 to 5 | INDEX[4:0] |
| 6 to 11 | PHASE[5:0] |
| 12 to 16 | QUAD[4:0] |
| 17 to 21 | QGAIN[4:0] |

The frame of the mid codes (INDEX 16, PHASE 32, QUAD 16, QGAIN 16) is 100001000001000010000. `python3 -m luzquad.register frame INDEX=16,PHASE=32,QUAD=16,QGAIN=16` prints a frame, and `parse` turns 21 read-back bits into codes.

## Operations

Each rising edge of TRIM_SCK does one of three things:

| TRIM_LD | TRIM_SDI | at the rising edge of TRIM_SCK |
|---|---|---|
| 0 | data | shift: the shift register moves up one place and takes TRIM_SDI at its bottom |
| 1 | 1 | load: the held codes take the shift register |
| 1 | 0 | capture: the shift register takes the held codes |

TRIM_SDO shows the top bit of the shift register, so a read-back after a capture returns the codes that the channel is actually given.

## Tester sequence

Count bit periods of TRIM_SCK. In each period TRIM_SDI and TRIM_LD change at its start, TRIM_SCK rises in its middle and falls at its end. TRIM_SDO is then read at the end of the period.

| bit periods | TRIM_LD | TRIM_SDI | effect |
|---|---|---|---|
| 1 to 21 | 0 | frame bits 1 to 21 | shift the frame in |
| 22 | 1 | 1 | load the held codes |
| 23 | 1 | 0 | capture the held codes, frame bit 1 on TRIM_SDO |
| 24 to 43 | 0 | 0 | shift out, frame bit k on TRIM_SDO at the end of period 22 + k |

Write and verify take 43 bit periods, 4.3 us at 10 MHz. A read without a write is periods 23 to 43 alone. Leave TRIM_SCK low between operations. `luzquad.register` writes this sequence as ngspice PWL sources (`python3 -m luzquad.register pwl CODES --start T --period P --edge E --level V [--readback]`), and refuses a period under 100 ns, an edge of a quarter period or more and a code out of its range.

| timing | value |
|---|---|
| TRIM_SCK period | 100 ns or more |
| TRIM_SDI and TRIM_LD change | within 10 ns of the falling edge of TRIM_SCK |
| TRIM_SDO read | at the falling edge of TRIM_SCK, valid 10 ns before it |
| RSTN low | 100 ns or more |
| RSTN release | with TRIM_SCK low, one bit period or more before its next rising edge |

## Reset

RSTN low clears the chop phase and sets the held codes and the shift register to the mid codes, so TRIM_SDO reads bit 1 of the mid frame (1) until the first edge of TRIM_SCK. REF keeps running through a reset. A release close to a REF edge can move the first chop toggle by one edge, which CHOPO shows. In d_cosim, RSTN must start high and fall after time zero (see the note on the reset at time zero).

## Verification

The logic bench (`python3 -m luzquad.logic`, the bench `logic`) first runs the Icarus reset test on the RTL and on a gate netlist that yosys maps onto the kit's cells. It powers up with every input unknown, asserts RSTN, releases it and clocks both domains, and counts the outputs that are still unknown (logic.unknown_outputs) and those that are known but off their reset value (logic.reset_errors). It then runs the RTL in d_cosim driving the signal path model through 1.2 V bridges. After reset the codes are read back, and a burst of REF edges toggles the chop phase. A 32-point pass (16 ramp points at plus full scale, one REF edge between the two halves) is taken at the mid codes, after loading each code moved on its own, and after a second reset. Every load is read back, and every pass is checked as follows:

- CHOPO and the model's chop pin follow the REF edges counted since reset.
- The code pins carry the loaded frame.
- Half the difference between the chop states at each point equals the model's core-offset term with its sign.
- The sine phase, cosine phase, Q/I ratio and span error move from the first pass by the trim procedure's steps, within a quarter of a step. INDEX scales the ladder's period, so the span error moves as 1/(1 + 0.296 % times the code step) - 1 and not linearly. The Q/I ratio is not judged where INDEX moved, because a span change reads the two shapes' amplitudes differently on the grid.

On this tree the bench makes 59 checks. The whole bench takes about 2 s of CPU on one thread. It needs no analog corner, so it runs once.

## OpenROAD flow

`python3 -m luzquad.flow` (the bench `flow`) runs the kit's stock OpenROAD-flow-scripts flow on luzquad_ctrl for platform ihp-sg13g2 to the routed block (`make route`). It works in `$SIGNOFF_DIR/flow` under signoff, or in build/flow otherwise, and never writes into $FLOW_HOME. flow/config.mk holds the settings:

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs both corners (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | margin for the derate at read-out |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 | Liberty's fanout limit of 8 binds the clock tree too |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | repair after the tree with the SDC read again and the clocks propagated |
| MAKE_TRACKS | flow/make_tracks.tcl | tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl | layer adjustment 0.3 |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.6 | |
| NUM_CORES | 2 | |

flow/luzquad_ctrl.sdc constrains TRIM_SCK at 100 ns and REF at 100 us. The tester's budgets above set the delays of TRIM_SDI, TRIM_LD and TRIM_SDO, and the codes, chop and CHOPO must settle within 20 ns of their clock. RSTN is bounded at 10 ns to every register with no removal check. Inputs are driven by sg13g2_buf_4 and outputs load 10 fF.

The routed block is then read by flow/readout.tcl in one OpenROAD session for each corner, with only that corner's Liberty loaded. OpenRCX extracts the wires with the platform's rules, which hold one nominal set, so the RC spread is not read separately. Every cell and net is derated by 5 percent (late 1.05, early 0.95). The violations are the detailed router's DRC markers, antenna violations, unrouted nets and slew, capacitance and fanout violators at either corner. The read-out fails when a report is missing or unreadable, or when check_setup finds a path left untimed. The flow stops at the routed block, so no fill, GDS or KLayout DRC of a GDS is made.

| figure | slow | fast | printed |
|---|---|---|---|
| worst setup slack | 8.507 ns | 9.369 ns | setup_slack_ns = 8.5067 |
| worst hold slack | 0.365 ns | 0.154 ns | hold_slack_ns = 0.1536 |
| violations | | | violations = 0 |

The worst setup path is RSTN's 10 ns bound, and the worst hold path is the chop register's own toggle at the fast corner. The run took about 47 s of CPU (user and system, flow and read-out) and 38 s of wall time on two threads.
