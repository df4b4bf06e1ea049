luzquad quadrature: 16 DC ramp points at the pins, plus and minus full scale, both chop states

.include fixture.spice

* The points are stepped in one transient after start-up from the supply ramp, and each is read
* at the end of its stair. A DC sweep finds no operating point at slow_cold.
.param tester=1 stair_points=16 stair_levels=2 stair_first=0.5 stair_step=-1 stair_hold=40u stair_edge=2u
* With stair_levels=1 the run holds plus full scale alone, in both chop states, and ends sooner.
.csparam stair_stop={stair_start + 2*stair_levels*stair_points*stair_hold}

* No loosening of the step control: at reltol 1e-3 the tester pass of tt sample 15 stopped in the
* supply ramp, and with the ramp clock's corners 100 ns apart that of fast_hot sample 12 (note on
* the stair decks' time points). The deck runs at the configuration's reltol, with the fixture's
* ramp clock and stair tick.

.control
set wr_singlescale
set wr_vecnames
save v(fraction) v(level) v(chopo) v(outip) v(outin) v(outqp) v(outqn)
tran 10u $&stair_stop 0 20u
wrdata quadrature.dat v(fraction) v(level) v(chopo) v(outip,outin) v(outqp,outqn)
rusage all
.endc
.end
