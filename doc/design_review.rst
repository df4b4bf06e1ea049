Design review
=============

The plan was reviewed before design by reviewers who had only the specification, the locked
limits and the plan. They worked cases by hand and with small numerical models; no circuit was
simulated for the review. The plan carries the fixes below, and each row names the run that
covers the case, or the part still to be built that will.

Severity: *blocks* means a row of the specification fails without the fix; *margin* means the
row passes but with little to spare.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ladder bias left the near end directly and the far end through the string, which turns
       both shapers by 360 Rs/(5R+Rs) degrees (tens of degrees). No code removes a common turn.
     - blocks func, inlf, thd_cos
     - Equal rppd strings at both ends of both ladders; Iq returned on chip.
     - channel bench (func_typ, func), input phase fitted at the pins; it prints the common phase
       (phase_deg). The quadrature bench prints the sine phase against the ramp (sine_phase_deg).
   * - R2
     - Four devices per Gilbert position give 2.2 degree of untrimmed skew per sigma, and the worst
       of 20 samples lies past the 4 degree code range.
     - blocks quad
     - 16 separate npn13G2 per position; code taken from the phase of the first DFT bin of
       uniformly spaced DC ramp points.
     - quadrature bench, 20 samples at three corners (quad, quad_untrimmed); the trim procedure
       (luzquad/trim.py) and its tests.
   * - R3
     - The index code taken from crossings scatters to the edge of the DAC range.
     - margin
     - 16 devices; span from the fitted shape.
     - trim procedure tests at both ends of every code; the codes that the quadrature bench
       prints for every sample.
   * - R4
     - Sine phase and Q/I ratio move with core mismatch and no code trims them, while func and
       mag_err run without mismatch.
     - blocks the 1 percent statement
     - 16 devices; calibration constants from the trim procedure; datasheet accuracy with and
       without them.
     - quadrature bench prints sine_phase_deg and ratio_qi for every sample; PHASE and QGAIN trim
       them (pins row); make channel-mismatch records the channel error over the mismatch run.
   * - R5
     - The cross-coupled quad is exactly linear only up to a modulation of 1/3; 0.6 gives
       2.1 percent INL.
     - blocks inlf, mag_err
     - Larger V/I outputs with a matched current subtracted in each tail copy.
     - V/I design bench (INL 0.22 percent at tt, over its 0.2 percent budget); surface rows.
   * - R6
     - Nothing set the I/V input common mode, so the cascodes left saturation.
     - blocks once bases rise
     - Input common-mode loop in each I/V amplifier driving the common-mode sources ahead of the swap.
     - loop bench (pm_aux), startup bench, channel bench (vce_min_v, vce_max_v).
   * - R7
     - The cosine sits at its peak at the wrap, so a slow flyback adds about 6 tf/T of THD.
     - blocks thd_cos_10k
     - Flyback of 10 ns or less, in the bench ramp model too.
     - shaper bench at 10 kHz, every corner. Its THD integrates over the simulator's own time
       points, so the 10 ns glitch counts with its true area.
   * - R8
     - G rises about 24 percent at slow_cold and the outputs clip.
     - blocks func at slow_cold
     - Bench IPTAT as VT ln 8 over a kit rppd; Gm referenced to rppd.
     - channel bench prints gain_v at every corner.
   * - R9
     - Over an odd number of cycles the chopped core offset leaves S/N.
     - changes what a mean means
     - I and Q are means over an even number of whole cycles; CHOPO shows the chop phase.
     - offset bench prints the one-cycle mean (i_one_cycle_mv, q_one_cycle_mv).
   * - R10
     - The pickup's RC turns the input by 3.6 degree at 10 kHz.
     - blocks func as measured
     - Input amplitude and phase fitted at the pins.
     - channel bench.
   * - R11
     - V/I INL of 0.4 percent leaves little margin on magnitude error and 2D-INLF.
     - margin
     - V/I INL budget of 0.2 percent.
     - surface rows; mag_err from the model with the V/I's third-order term fitted at each
       corner.

Second review
-------------

A second reading of the plan found three more cases. Nothing was simulated for it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A trimmed part at one sigma of the plan's own figures reads Q 1.3 percent high and I
       0.98 percent of G at 90 degrees, because the sine phase and the Q/I ratio are left to
       constants that the host must apply, and no row runs the channel over mismatch.
     - blocks the 1 percent statement
     - A phase trim on the sine ladder and a gain trim on the Q path, set by the trim procedure,
       and a channel row over mismatch.
     - PHASE (6 bits) and QGAIN (5 bits) trims set by luzquad/trim.py. The quadrature bench
       trims every sample and prints its error at the pins (row pins, every corner, 20 samples).
       The whole-channel transient over the samples is the make target channel-mismatch, not
       run yet (pending).
   * - S2
     - The ramp source's 50 ohm against the ladder load shortens the span by 0.5 percent or more,
       and a code trimmed through the bench model differs from one found on a tester.
     - blocks thd_* in use
     - The span is defined at the RAMPP/RAMPN pins; the ramp generator senses the pins and
       regulates the span there.
     - The bench ramp model senses its pins and regulates the span at them (bench instruments).
       The tester's pass forces the same pin voltages through that model.
   * - S3
     - Phase zero, the sawtooth direction and the signs of I and Q were not defined, and two
       natural readings differ by 180 degrees.
     - blocks use in balancing
     - The sawtooth rises (RAMPP-RAMPN from -span/2 to +span/2) and wraps at the REF rising edge.
       For an input A sin(2 pi f t + phi) with t counted from that edge, the means are
       I = G (A/FS) cos phi and Q = G (A/FS) sin phi.
     - channel bench (its figure uses exactly these equations, so a sign or 180 degree error
       fails func); the DC shapes of the quadrature bench give the sine phase against the ramp.

Review of the trim plan
-----------------------

After the first channel the trim plan gained the PHASE and QGAIN trims and a trim run inside
every bench taken after trim. A reviewer worked that revision with short DC sweeps of the
quadrature bench on the first channel's netlists and small numerical models.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Codes set at 27 C drift by 125 C. At ff the skew of one sample moved by -0.55 degree and,
       without mismatch, by -0.33 degree, because the string's short fine units are mostly
       contact resistance and the quadrature-current mirrors lose gm/ID when hot.
     - blocks quad at fast_hot
     - Fine tap units long enough to carry the ladder's share of contact resistance, offset
       current sources and returns of large area at low gm/ID, QGAIN copies of four times the
       plain area.
     - quad row after trim at every corner (trim at 27 C and 3.3 V, measured at the corner); the
       quadrature bench prints drift_deg, and row quad_drift reports it without mismatch.
   * - T2
     - The cosine's error against REF is the sine's residual plus the quadrature residual, so
       the first allocation left Q at 0 degrees at 1.19 percent of G.
     - blocks the 1 percent statement
     - PHASE of 6 bits (0.095 degree), 0.12 degree for the sine and 0.28 degree for the
       quadrature.
     - row pins (quasi-static I and Q error at 0 and 120 degrees of every trimmed sample); make
       channel-mismatch for the whole-channel transient (not run yet).
   * - T3
     - Two passes of four 32-point sweeps for every trim take CI to about 48 minutes.
     - blocks CI at 30 minutes
     - 16 half-step points and one pass; every quadrature figure from one trim and one
       evaluation.
     - .ci/run prints the wall time of each configuration and of the whole run.
   * - T4
     - The sine's span error over mismatch has a sigma of 1.28 percent, 2.3 sigma of a plus or
       minus 3 percent INDEX range.
     - blocks trim on some parts
     - INDEX range plus or minus 4.5 percent; the DC-shape THD over the mismatch run is reported
       as a distribution.
     - trim pytest at both ends of every code; the quadrature bench prints the INDEX code and
       the DC-shape THD of both shapers per sample (rows thd_sin_dc_mismatch,
       thd_cos_dc_mismatch).
   * - T5
     - A point on the wrap biases the sine's phase by 2 pi e/N, up to 0.26 degree at 32 points.
     - costs estimator budget
     - Points at (k + 0.5)/N - 0.5 of the span, 16 points, no second pass.
     - trim pytest with a 2.4 percent span error; the tester's stairs and the post read back the
       half-step grid and fail off it.

Found in the project's own runs
-------------------------------

Cases that the project's own runs brought out on its netlists, at the crossings of the
specification's ranges and in benches that read more of the circuit, each with its note under
doc/notes.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A PTAT resistor offset for the core collectors rises with temperature while the cores
       need less collector-emitter voltage when hot; at fast, hot and 3.0 V the cascode
       gate-bias source went 86 mV into triode.
     - margin at a crossing
     - Collector offset from an npn13G2 diode (Nx=8), chain mirror at W/L 80; first withdrawn
       while tester passes stopped in some mismatch draws, then taken in a cell of its own
       expanded after the amplifiers, with the chain mirror at 160/2 um (V4).
     - cascode block bench at the crossings (chain_margin, vce_min), run by make crossings;
       not in CI.
   * - P2
     - At power-up the V/I's subtraction sources, biased from the Vbe/R loop, conduct from about
       1.7 V of supply, while the tail copies that sink the tail currents conduct only near
       2.45 V; in between the four tail nodes were pushed to about 0.3 V below VDD, the core
       HBTs' emitters about 1.2 V above their bases, and then fell at up to 70 V/us. In the
       simulator that fall stopped a tester pass with a looser step control.
     - reverse emitter-base bias at each power-up
     - Tried: the subtraction current at the source of each copy's NMOS cascode; it removed the
       reverse bias but made tester passes stop in the simulator, and was withdrawn; then
       low-voltage NMOS clamps from the tail nodes to the ramp pins, which held it to 0.53 and
       0.62 V at tt and slow_cold but kept the shapers' collector common modes from settling at
       fast_hot, not taken; then thick-oxide clamps, 1.01 V worst (slow_cold) in scratch runs,
       not yet in the tree (open; note on the tail nodes at power-up).
     - reverse_eb_v, printed by the start-up bench at every corner in CI, no row yet:
       1.15 to 1.44 V on the circuit in the tree, 0.30 V worst with the withdrawn fix.
   * - P3
     - The loop bench's choke break left CMO without M3/M4's gate load; the output common-mode
       loop's 49 deg at fast_hot read 65.
     - blocks pm_aux
     - Double injection; CMFB tail and diodes widened.
     - loop bench (pm_ocm); iv_loop at crossings.
   * - P4
     - The V/I's Vbe/R transistor had no cascode: Vce 1.71 V at tt, 1.89 V at slow_cold.
     - blocks the 1.5 V rule
     - Diode-connected hv NMOS in its collector; a VCN cascode starved it at power-up.
     - vce_max row (channel bench); vi_loop.

Review of the trimmed channel and its drawn core
------------------------------------------------

The trimmed channel with its extracted shaper core was reviewed on its own CI record and
netlists. V1 to V4 are the cases found there. A second reviewer then worked the proposed fixes on
the CI records of 3cc4b97, a mismatch test of three instances and the I/V amplifier's loop bench
at fast_hot, and W1 to W5 are its cases, which changed the fixes taken. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - One CI run cost about 350 core-minutes (53 minutes on 8 cores), against a cut at 120
       minutes and a later machine that may have 2 cores. The 60 quadrature samples, each a
       tester pass and an evaluation, made about 220 of them, and a third of a run's time points
       fell in the supply ramp and start-up.
     - blocks the next stage in CI
     - Evaluation of the quadrature samples from the 32 stairs at plus full scale, and the
       surface deck's ramp clock without 1 ns pulses. The quadrature deck's own loosenings went:
       at reltol 1e-3 the tester pass of tt sample 15 stops in the supply ramp on this circuit,
       the ramp clock moved the stop to fast_hot sample 12, and signoff voids a run that ran
       again after a stop, so the deck runs at the configuration's reltol. Every gate kept; the
       CPU rose, and the budget is not met (ci_time in signoff/pending).
     - CPU table of one CI run before and after, on one machine (note on the CPU of a CI run);
       `.ci/run` prints its own CPU and that of each configuration.
   * - V2
     - The whole channel over the 20 trimmed samples at tt read sample 18 at 1.12 percent of G.
       Its 6.66 mV untrimmed I offset is the I/V amplifier's own, because the swap precedes the
       amplifiers, and at 120 degrees the error counts it 1.45 times.
     - blocks the 1 percent on 1 part in 20
     - Input pair and CMFB loads at three times W and L, feedback resistors twice as wide.
       The amplifier's share of sample 18 fell from 6.59 to 2.43 mV.
     - static_offset record bench per sample; offset_i and offset_q; `make channel-mismatch`
       at tt, slow_cold and fast_hot (README).
   * - V3
     - At power-up the V/I's subtraction sources push the tail nodes up before the tail copies
       conduct, 1.15 to 1.44 V of reverse emitter-base bias on the core HBTs, near the kit's
       1.6 V check.
     - reliability margin
     - Three fixes tried and recorded (note on the tail nodes at power-up); not mended.
     - reverse_eb_v of the start-up bench at every corner in CI, aim 1 V; open in
       signoff/pending.
   * - V4
     - At fast_hot with VDD at 3.0 V the cascode gate-bias chain's xmp2 ran 98 mV into triode.
     - margin
     - Collector offset from an npn13G2 diode (Nx 8) in its own cell, chain mirror 160/2 um:
       +56 mV at fast_hot_low.
     - cascode_core chain_margin at the corners and crossings (note on the cascode gate-bias
       chain at fast, hot and 3.0 V).
   * - W1
     - With the project's own factors, the 32-stair evaluation, a start-up without the 200 ns
       clock and xtrtol 7 leave about 213 core-minutes, and 253 without xtrtol 7.
     - costs CI
     - A third lever, the stairs' tick without its 1 ns fall, stopped the surface at a wrap;
       xtrtol 7 and 3 stopped the tester pass in the supply ramp; none is taken, and the figure
       stays above the budget (ci_time in signoff/pending).
     - CPU table before and after.
   * - W2
     - A swap at the I/V amplifiers' pins puts Rf parallel Cf (2.09 us) inside the chop, which
       reads Q at 120 degrees 7.7 percent of G off at 10 kHz.
     - blocks func
     - No swap at the amplifiers; their input devices were sized instead, keeping pm_dm at
       69.4 deg and pm_aux at 65.5 deg at fast_hot.
     - channel bench at every corner; loop rows.
   * - W3
     - ngspice draws mismatch in netlist expansion order, so a device added ahead of others
       redraws every later sample, and a redraw alone can bring 20 samples within 1 percent.
     - makes a comparison prove nothing
     - The diode is a cell of its own instanced after the amplifiers, and the rppd it replaced
       stays as a 1 um link, so every sample keeps its draws. The chopped core offsets of the 20
       samples agree before and after within 0.14 mV.
     - static_offset per sample (note on the offset of the I/V amplifiers); untrimmed
       quadrature and span error per sample from the CI runs before and after.
   * - W4
     - The 200 ns clock sits in the fixture that the offset, channel, supply, start-up and fault
       runs share, and none of them runs again on a stop. The stair decks' rerun knew only an
       exact reltol line.
     - costs CI, as a stop fails the run
     - The fixture benches keep their clock. Each loosening of a stair deck sits on a line of
       its own, and a stopped stair deck runs again without all of them; the rerun is counted.
     - CI run; CPU table; tests of the rerun.
   * - W5
     - Resizing the chain's mirror recovered only 13 to 18 mV of the 86 to 98 mV.
     - margin
     - The Vbe-diode offset, placed after the amplifiers (V4), with the fixture benches of
       every corner and the fault's channel run completing on it.
     - cascode_core at the crossings; channel, supply and start-up at three corners.
   * - W6
     - The run of be60810 took 617 core-minutes, five hours on 2 cores; each tester pass ran
       the whole chip from the supply ramp with XSPICE's trtol of 1.
     - blocks CI
     - Core alone from its operating point, plus full scale only, shared passes, offset on the
       same fixture (note on the tester's fixture).
     - CI run's CPU; same codes on 63 recorded passes.
