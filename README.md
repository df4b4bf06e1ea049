# luzquad

luzquad is a trimmed synchronous vector detector for machine monitoring, built as a hard analog macro on IHP SG13G2 for a 3.0 to 3.6 V supply and -40 to 125 C. It multiplies a vibration pickup's voltage by an on-chip sine and cosine of the shaft angle and delivers the in-phase (I) and quadrature (Q) products as two differential voltages. The means of the outputs over an even number of whole reference cycles are the I and Q components of the pickup signal at the shaft frequency.

The sine and cosine come from Gilbert multiple-differential-pair shapers of npn13G2 transistors on rppd interbase ladders, driven by a reference-locked ramp. The pickup signal enters as the tail currents of the shapers, so the path stays in the current domain from the V/I converter to the I/V amplifiers. The channel is chopped at the reference rate to cancel the offset that HBT mismatch leaves in the shaper cores.

## Block diagram

```
 INP/INN --[chopper]--> vi_converter --(20 uA +/- Is, four tails)--------------+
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

All figures are from the schematic (no layout yet), at mid codes, from one run of `.ci/run` (which runs `signoff run signoff/luzquad.toml`) on commit d2687bf in a fresh clone with an empty HOME (2026-12-23, 26 minutes on 8 cores, SIGNOFF OPEN). A dash marks a corner that the row does not name.

| row | limit | tt | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| channel error at full scale, 0 and 120 degrees (func_typ, func) | 1 % | 0.29 % | 0.30 % | 0.29 % | met |
| in-phase reading G at full scale, 0 degrees (reported) | | 0.985 V | 1.007 V | 0.911 V | reported |
| common phase of the channel (reported) | | -0.07 deg | -0.05 deg | -0.04 deg | reported |
| npn13G2 collector-emitter voltage after start-up, least to greatest (reported) | 0.4 to 1.5 V | 0.60 to 0.73 V | 0.44 to 0.57 V | 0.80 to 0.96 V | reported |
| sine THD at 1 kHz / 10 kHz (thd_sin_*) | 0.5 % | 0.11 / 0.22 % | 0.11 / 0.20 % | 0.12 / 0.25 % | met on the schematic |
| cosine THD at 1 kHz / 10 kHz (thd_cos_*) | 0.5 % | 0.13 / 0.18 % | 0.13 / 0.19 % | 0.12 / 0.16 % | met on the schematic |
| quadrature error at mid code, worst of 20 samples (quad, quad_untrimmed) | 0.5 deg after trim | 2.33 deg | 2.59 deg | 2.22 deg | open: no trim yet |
| sine phase over 20 samples (reported) | | -1.32 to +1.76 deg | -1.38 to +1.84 deg | -1.28 to +1.77 deg | reported |
| Q/I ratio, least to greatest of 20 samples (reported) | | 0.964 to 1.041 | 0.963 to 1.048 | 0.964 to 1.036 | reported |
| 2D-INLF of I / Q (inlf_i, inlf_q) | 1 % | 0.19 / 0.40 % | 0.18 / 0.50 % | 0.17 / 0.47 % | met on the schematic |
| output offset I / Q, worst of 20 samples (offset_i, offset_q) | 10 mV | 4.3 / 3.9 mV | - | - | met |
| one-cycle mean at zero input, worst of 20 samples (reported) | | 190 / 204 mV | - | - | reported |
| differential phase margin of each I/V amplifier (pm_dm) | 55 deg | 72.7 deg | 73.6 deg | 71.2 deg | met on the schematic |
| output and input common-mode loop margins, worst (pm_aux) | 55 deg | 68.5 deg | 69.8 deg | 66.9 deg | met on the schematic |
| start-up to 1 % of final (startup) | 100 us | 10.0 us | 10.3 us | 10.0 us | met |
| supply current (idd) | 2 mA | 1.21 mA | - | - | met |
| vector magnitude error, model agreement, logic and flow rows | | | | | not built yet |

The luzquad datasheet gives the operating conditions and the main curves. The design review keeps the cases found in the plan and the runs that cover them, and the design notes keep each design failure met, with its cause and fix. All three are under doc/.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V analog supply, ground |
| VDDD | supply | 1.2 V logic supply (1.08 to 1.32 V) |
| INP, INN | input | pickup, 0.5 V peak differential full scale, common mode 1.2 V |
| RAMPP, RAMPN | input | rising differential sawtooth at the reference frequency (1 to 10 kHz), span at the pins equal to RSPANP-RSPANN, flyback 10 ns or less, common mode 1.2 V (1.05 to 1.4 V); the pins sink about 80 uA each |
| RSPANP, RSPANN | output | span reference for the ramp generator, high-impedance load only |
| IPTAT | input | PTAT bias current, 10 uA at 27 C, sunk from the macro |
| REF | input | 1.2 V logic, rising edge at each ramp wrap |
| RSTN | input | 1.2 V logic, active-low reset of the chop phase |
| CHOPO | output | 1.2 V logic, present chop phase |
| OUTIP, OUTIN | output | I, 2 V peak differential full scale, common mode VDD/2 |
| OUTQP, OUTQN | output | Q, as OUTI |
| INDEX[4:0], QUAD[4:0] | input | index and quadrature codes at VDD logic, driven directly until the trim register exists |

## Phase and sign

The ramp rises: RAMPP-RAMPN runs from -span/2 to +span/2 over a reference period and wraps at the REF rising edge. For a pickup input A sin(2 pi f t + phi), with t counted from a REF rising edge, the output means are

    I = G (A / 0.5 V) cos(phi)
    Q = G (A / 0.5 V) sin(phi)

where G is the in-phase mean at full scale and 0 degrees, nominally 1 V differential. The instantaneous outputs carry the double-frequency term, so at full scale they swing to 2 V peak differential. Average over an even number of whole cycles: over an odd number N the chopped core offset leaves S/N, and CHOPO tells which chop phase a cycle ran in.

## Building and testing

You need the IHP SG13G2 kit under PDK_ROOT, xschem, ngspice with d_cosim and Icarus Verilog, Python 3 with NumPy, and the `signoff` command. `signoff` is the project's sign-off tool: it runs the benches at every corner and the mismatch samples, and holds each figure to the locked limits. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`.

The test command is

    make test

It netlists every schematic with xschem, compiles the control logic for d_cosim, runs the unit tests with pytest, prints `signoff/pending` and then runs `signoff run` on each configuration in `signoff/`. `.ci/run` installs what it needs and calls it. To work on one bench at one corner, run for example

    make all
    signoff sim signoff/luzquad.toml channel --corner tt

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | luzquad_shaper, luzquad_core and luzquad, the levels above the leaf cells |
| rtl/ | luzquad_ctrl, the control logic in SystemVerilog |
| benches/ | ngspice benches of the rows, their fixtures and bench instruments; benches/blocks/ holds the block design benches |
| luzquad/ | measurement code that turns bench records into figures |
| tests/ | pytest tests of the measurement code |
| tools/ | the generator of the shaper array schematics |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review and design notes |
