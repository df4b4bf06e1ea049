luzquad offset: zero input, means over four reference cycles at 10 kHz

.include fixture.spice

.param amplitude=0

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn)
* A 1 us step ceiling reads the means of a 200 ns one within 0.2 uV, in 28 percent fewer points
tran 50n 510u 0 1u
wrdata offset.dat v(outip,outin) v(outqp,outqn)
.endc
.end
