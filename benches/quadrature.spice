luzquad quadrature: 16 DC ramp points at the pins, plus full scale, both chop states

.include tester_fixture.spice

* The tester's pass and the evaluation at the corner alike: the points are stepped in one transient
* from the core's operating point, and each is read at the end of its stair. ngspice's DC sweep
* through the points did not converge past the change of chop state, nor at minus full scale near
* the end of the span, where the transient steps through (note on the tester's fixture).
.param stair_points=16 stair_levels=1 stair_first=0.5 stair_step=-1 stair_hold=40u stair_edge=2u
.csparam stair_stop={stair_start + 2*stair_levels*stair_points*stair_hold}

* A loosening of the step control: at tt without mismatch, trtol 20 read 64 points within 10 uV of
* the default 7 in 37 percent fewer time points (note on the tester's fixture). A run that stops,
* or ends before its stop time, goes again without it (luzquad.trimmed).
.options trtol=20

.control
set wr_singlescale
set wr_vecnames
save v(fraction) v(level) v(chop) v(vdd) v(outip) v(outin) v(outqp) v(outqn)
tran 10u $&stair_stop 0 20u
* ngspice can end a transient short of its stop time without a message
let ended = time[length(time) - 1]
if ended lt stair_stop - 1n
  echo Error: the transient ended at $&ended s, before its stop time
end
* chop state at the core's pin, as a fraction of VDD
let chop_state = v(chop)/v(vdd)
wrdata quadrature.dat v(fraction) v(level) chop_state v(outip,outin) v(outqp,outqn)
rusage all
.endc
.end
