luzquad agreement: full-scale input at 0 degrees, 1 kHz, two cycles after settling

* The core on the tester's fixture, running: its ramp wraps and its chop state toggles at each wrap
* as in operation, its codes from sources, from the core's operating point at full supply
* (luzquad.modelbench, which runs the deck again from the supply ramp where ngspice's search for
* that point fails). The ramp and the chop start at start, and the record ends two whole cycles
* after settle. Both chop states fall in the window, so its mean is that of the periodic state.
.include tester_fixture.spice

.param running=1 amplitude=0.5 frequency=1k start=20u settle=20u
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
