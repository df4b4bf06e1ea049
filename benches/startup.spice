luzquad start-up from a 10 us supply ramp

.include fixture.spice

.param amplitude=0

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn) v(xdut.xcore.xopen.ib_dac) v(xdut.xcore.xopen.ib_cas)
+ v(xdut.xcore.xopen.ib_ivi) v(xdut.xcore.xopen.ib_ivq) v(xdut.xcore.xopen.ib_vi) v(xdut.xcore.cms) v(xdut.xcore.cmc)
+ v(xdut.xcore.cmfbi) v(xdut.xcore.cmfbq) v(xdut.xcore.xopen.isp) v(xdut.xcore.xopen.isn) v(xdut.xcore.xopen.iqp) v(xdut.xcore.xopen.iqn)
+ v(xdut.xcore.xopen.tsa) v(xdut.xcore.xopen.tsb) v(xdut.xcore.xopen.tca) v(xdut.xcore.xopen.tcb)
+ v(xdut.xcore.xopen.xshaper.snear) v(xdut.xcore.xopen.xshaper.st1) v(xdut.xcore.xopen.xshaper.st2) v(xdut.xcore.xopen.xshaper.st3) v(xdut.xcore.xopen.xshaper.st4) v(xdut.xcore.xopen.xshaper.sfar)
+ v(xdut.xcore.xopen.xshaper.cnear) v(xdut.xcore.xopen.xshaper.ct1) v(xdut.xcore.xopen.xshaper.ct2) v(xdut.xcore.xopen.xshaper.ct3) v(xdut.xcore.xopen.xshaper.ct4) v(xdut.xcore.xopen.xshaper.cfar)
tran 50n 210u 0 200n
let out_i_common = (v(outip)+v(outin))/2
let out_q_common = (v(outqp)+v(outqn))/2
let ground_i_common = (v(xdut.xcore.xopen.isp)+v(xdut.xcore.xopen.isn))/2
let ground_q_common = (v(xdut.xcore.xopen.iqp)+v(xdut.xcore.xopen.iqn))/2
wrdata startup.dat v(xdut.xcore.xopen.ib_dac) v(xdut.xcore.xopen.ib_cas) v(xdut.xcore.xopen.ib_ivi) v(xdut.xcore.xopen.ib_ivq)
+ v(xdut.xcore.xopen.ib_vi) v(xdut.xcore.cms) v(xdut.xcore.cmc) v(xdut.xcore.cmfbi) v(xdut.xcore.cmfbq)
+ out_i_common out_q_common ground_i_common ground_q_common
* the core HBTs' emitters (tail nodes) and bases (ladder taps) through the start-up
wrdata startup_eb.dat v(xdut.xcore.xopen.tsa) v(xdut.xcore.xopen.tsb) v(xdut.xcore.xopen.tca) v(xdut.xcore.xopen.tcb)
+ v(xdut.xcore.xopen.xshaper.snear) v(xdut.xcore.xopen.xshaper.st1) v(xdut.xcore.xopen.xshaper.st2) v(xdut.xcore.xopen.xshaper.st3) v(xdut.xcore.xopen.xshaper.st4) v(xdut.xcore.xopen.xshaper.sfar)
+ v(xdut.xcore.xopen.xshaper.cnear) v(xdut.xcore.xopen.xshaper.ct1) v(xdut.xcore.xopen.xshaper.ct2) v(xdut.xcore.xopen.xshaper.ct3) v(xdut.xcore.xopen.xshaper.ct4) v(xdut.xcore.xopen.xshaper.cfar)
rusage all
.endc
.end
