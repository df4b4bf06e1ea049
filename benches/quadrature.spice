luzquad quadrature: 32 DC ramp points over one period, both input signs and chop states

.include dc_fixture.spice

* The circuit starts up from a supply ramp, and the points are then stepped in the same transient
* and read after 100 us of settling each. A DC sweep finds no operating point at slow_cold, even
* when started from the solution.
xstairs fraction signal state stairs points=32 levels=2 first=0.5 step=-1 start=100u hold=100u

.control
set wr_singlescale
set wr_vecnames

save v(fraction) v(signal) v(state) v(outip) v(outin) v(outqp) v(outqn)
tran 10u 12.9m 0 50u
wrdata quadrature.dat v(fraction) v(signal) v(state) v(outip,outin) v(outqp,outqn)
.endc
.end
