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
     - quadrature bench, 20 samples at three corners (quad, quad_untrimmed). The trim procedure
       and its tests are not built yet (pending).
   * - R3
     - The index code taken from crossings scatters to the edge of the DAC range.
     - margin
     - 16 devices; span from the fitted shape.
     - pending: trim procedure and its tests at both DAC ends.
   * - R4
     - Sine phase and Q/I ratio move with core mismatch and no code trims them, while func and
       mag_err run without mismatch.
     - blocks the 1 percent statement
     - 16 devices; calibration constants from the trim procedure; datasheet accuracy with and
       without them.
     - quadrature bench prints sine_phase_deg and ratio_qi for every sample. The constants and
       the channel error over mismatch wait for the trim procedure (pending).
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
     - surface rows; mag_err waits for the model (pending).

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
     - pending: the trims, the trim procedure and the channel run over mismatch are not built
       yet. The quadrature bench already prints the untrimmed sine phase and Q/I ratio of every
       sample.
   * - S2
     - The ramp source's 50 ohm against the ladder load shortens the span by 0.5 percent or more,
       and a code trimmed through the bench model differs from one found on a tester.
     - blocks thd_* in use
     - The span is defined at the RAMPP/RAMPN pins; the ramp generator senses the pins and
       regulates the span there.
     - The bench ramp model senses its pins and regulates the span at them (bench instruments).
       The trim procedure will force the same pin voltages (pending).
   * - S3
     - Phase zero, the sawtooth direction and the signs of I and Q were not defined, and two
       natural readings differ by 180 degrees.
     - blocks use in balancing
     - The sawtooth rises (RAMPP-RAMPN from -span/2 to +span/2) and wraps at the REF rising edge.
       For an input A sin(2 pi f t + phi) with t counted from that edge, the means are
       I = G (A/FS) cos phi and Q = G (A/FS) sin phi.
     - channel bench (its figure uses exactly these equations, so a sign or 180 degree error
       fails func); the DC shapes of the quadrature bench give the sine phase against the ramp.
