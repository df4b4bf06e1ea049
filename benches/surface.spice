luzquad surface: DC outputs over 32 ramp points and 9 input levels, both chop states

.include dc_fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fraction) v(signal) v(outip) v(outin) v(outqp) v(outqn)
alterparam chop_state=0
reset
dc vfraction -0.5 0.46875 0.03125 vsignal -0.5 0.5 0.125
wrdata surface_0.dat v(signal) v(outip,outin) v(outqp,outqn)
alterparam chop_state=1
reset
dc vfraction -0.5 0.46875 0.03125 vsignal -0.5 0.5 0.125
wrdata surface_1.dat v(signal) v(outip,outin) v(outqp,outqn)
.endc
.end
