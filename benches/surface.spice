luzquad surface: DC outputs over 16 ramp points and 9 input levels at the pins, both chop states

.include fixture.spice

* stepped as in the quadrature bench, from minus to plus full scale
.param tester=1 stair_points=16 stair_levels=9 stair_first=-0.5 stair_step=0.125 stair_hold=40u stair_edge=2u
* loosenings as in the quadrature bench
.options reltol=1e-3
* ramp clock with corners 100 ns apart in place of the 1 ns pulses
.param clock_spacing=100n

.control
set wr_singlescale
set wr_vecnames
save v(fraction) v(level) v(chopo) v(outip) v(outin) v(outqp) v(outqn)
tran 10u 11.62m 0 20u
wrdata surface.dat v(fraction) v(level) v(chopo) v(outip,outin) v(outqp,outqn)
rusage all
.endc
.end
