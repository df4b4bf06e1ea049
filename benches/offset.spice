luzquad offset: zero input, means over two reference cycles at 10 kHz

* The core on the tester's fixture, running: the ramp wraps and the chop state toggles at each wrap,
* as in operation, from the core's operating point at full supply (luzquad.trimmed offset, which
* runs the deck again from the supply ramp where ngspice's search for that point fails). The chop
* logic and its level shifter run in the channel bench.
.include tester_fixture.spice

.param running=1 amplitude=0

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn)
* On the whole-chip fixture, a 1 us step ceiling read the means of a 200 ns one within 0.2 uV, in
* 28 percent fewer points, and two cycles, one of each chop state, read the four-cycle means of the
* 20 samples of the CI run of 5040412 within 2 nV, from the same records.
tran 50n 310u 0 1u
wrdata offset.dat v(outip,outin) v(outqp,outqn)
rusage all
.endc
.end
