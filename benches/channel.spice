luzquad channel: full-scale input at 0 and then 120 degrees, 10 kHz

.include fixture.spice

* one run: the phase steps at a wrap, and each phase gets one settling cycle and two measured ones,
* one of each chop state. From the records of the CI run of 19dcf2b (four measured cycles) two
* cycles read the same error_pct and gain to the fourth digit at tt and fast_hot.
.param switch={start+3*period}

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn) v(inp) v(inn)
+ v(xdut.xcore.xopen.tsa) v(xdut.xcore.xopen.tsb) v(xdut.xcore.xopen.tca) v(xdut.xcore.xopen.tcb)
+ v(xdut.xcore.xopen.xshaper.sp) v(xdut.xcore.xopen.xshaper.sn) v(xdut.xcore.xopen.xshaper.cp) v(xdut.xcore.xopen.xshaper.cn)
+ v(xdut.xcore.xopen.xvi.qcc) v(xdut.xcore.xopen.diode) v(xdut.xcore.xopen.bot)
* A 1 us step ceiling reads error_pct 0.255 % against 0.244 % with 200 ns, gain within 20 uV and the
* collector-emitter range within 5 uV, at tt without mismatch and at mid codes, in a fifth less time
tran 50n 610u 0 1u
* collector-emitter voltages of every npn13G2: the cores' eight pairs, the V/I's Vbe/R transistor
* (emitter at VSS) and the cascode gate diode
wrdata channel.dat v(outip,outin) v(outqp,outqn) v(inp,inn)
+ v(xdut.xcore.xopen.xshaper.sp,xdut.xcore.xopen.tsa) v(xdut.xcore.xopen.xshaper.sn,xdut.xcore.xopen.tsa)
+ v(xdut.xcore.xopen.xshaper.sp,xdut.xcore.xopen.tsb) v(xdut.xcore.xopen.xshaper.sn,xdut.xcore.xopen.tsb)
+ v(xdut.xcore.xopen.xshaper.cp,xdut.xcore.xopen.tca) v(xdut.xcore.xopen.xshaper.cn,xdut.xcore.xopen.tca)
+ v(xdut.xcore.xopen.xshaper.cp,xdut.xcore.xopen.tcb) v(xdut.xcore.xopen.xshaper.cn,xdut.xcore.xopen.tcb)
+ v(xdut.xcore.xopen.xvi.qcc) v(xdut.xcore.xopen.diode,xdut.xcore.xopen.bot)
rusage all
.endc
.end
