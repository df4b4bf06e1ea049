luzquad offset: zero input, means over two reference cycles at 10 kHz

.include fixture.spice

.param amplitude=0

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn)
* A 1 us step ceiling reads the means of a 200 ns one within 0.2 uV, in 28 percent fewer points.
* Two cycles, one of each chop state, read the four-cycle means of the 20 samples of the CI run of
* 5040412 within 2 nV, from the same records.
tran 50n 310u 0 1u
wrdata offset.dat v(outip,outin) v(outqp,outqn)
rusage all
.endc
.end
