luzquad agreement: full-scale input at 0 degrees, 1 kHz, two cycles after settling

.include fixture.spice

* The ramp and REF start at start, and the record ends two whole cycles after settle. Both
* chop states fall in the window, so its mean is that of the periodic state.
.param frequency=1k start=20u settle=20u
.csparam stop={start + settle + 2*period}
.csparam step_ceiling=10u

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn) v(inp) v(inn)
tran 50n $&stop 0 $&step_ceiling
wrdata agreement.dat v(outip,outin) v(outqp,outqn) v(inp,inn)
rusage all
.endc
.end
