luzquad quadrature: 64 DC ramp points over one period, both input signs and chop states

.include dc_fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fraction) v(outip) v(outin) v(outqp) v(outqn)
alterparam chop_state=0
alterparam input=0.5
reset
dc vfraction -0.5 0.484375 0.015625
wrdata quadrature_plus_0.dat v(outip,outin) v(outqp,outqn)
alterparam chop_state=0
alterparam input=-0.5
reset
dc vfraction -0.5 0.484375 0.015625
wrdata quadrature_minus_0.dat v(outip,outin) v(outqp,outqn)
alterparam chop_state=1
alterparam input=0.5
reset
dc vfraction -0.5 0.484375 0.015625
wrdata quadrature_plus_1.dat v(outip,outin) v(outqp,outqn)
alterparam chop_state=1
alterparam input=-0.5
reset
dc vfraction -0.5 0.484375 0.015625
wrdata quadrature_minus_1.dat v(outip,outin) v(outqp,outqn)
.endc
.end
