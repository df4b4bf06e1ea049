luzquad surface: DC outputs over 16 ramp points and 9 input levels at the pins, both chop states

.include tester_fixture.spice

* stepped as in the quadrature bench, from minus to plus full scale
.param stair_points=16 stair_levels=9 stair_first=-0.5 stair_step=0.125 stair_hold=40u stair_edge=2u
.csparam stair_stop={stair_start + 2*stair_levels*stair_points*stair_hold}
* the quadrature bench's loosening, taken back if a run stops or ends early (luzquad.trimmed)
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
wrdata surface.dat v(fraction) v(level) chop_state v(outip,outin) v(outqp,outqn)
rusage all
.endc
.end
