luzquad channel: full-scale input at 0 and then 120 degrees, 10 kHz

.include fixture.spice

* one run: the phase steps at a wrap, and each phase gets one settling cycle and four measured ones
.param switch={start+5*period}

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn) v(inp) v(inn)
+ v(xdut.xcore.tsa) v(xdut.xcore.tsb) v(xdut.xcore.tca) v(xdut.xcore.tcb)
+ v(xdut.xcore.xshaper.sp) v(xdut.xcore.xshaper.sn) v(xdut.xcore.xshaper.cp) v(xdut.xcore.xshaper.cn)
tran 50n 1010u 0 200n
wrdata channel.dat v(outip,outin) v(outqp,outqn) v(inp,inn)
+ v(xdut.xcore.xshaper.sp,xdut.xcore.tsa) v(xdut.xcore.xshaper.sn,xdut.xcore.tsa)
+ v(xdut.xcore.xshaper.sp,xdut.xcore.tsb) v(xdut.xcore.xshaper.sn,xdut.xcore.tsb)
+ v(xdut.xcore.xshaper.cp,xdut.xcore.tca) v(xdut.xcore.xshaper.cn,xdut.xcore.tca)
+ v(xdut.xcore.xshaper.cp,xdut.xcore.tcb) v(xdut.xcore.xshaper.cn,xdut.xcore.tcb)
.endc
.end
