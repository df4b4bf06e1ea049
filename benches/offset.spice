luzquad offset: zero input, means over four reference cycles at 10 kHz

.include fixture.spice

.param amplitude=0

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn)
tran 50n 510u 0 200n
wrdata offset.dat v(outip,outin) v(outqp,outqn)
.endc
.end
