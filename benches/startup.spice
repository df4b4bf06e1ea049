luzquad start-up from a 10 us supply ramp

.include fixture.spice

.param amplitude=0

.control
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn) v(xdut.xcore.xopen.ib_dac) v(xdut.xcore.xopen.ib_cas)
+ v(xdut.xcore.xopen.ib_ivi) v(xdut.xcore.xopen.ib_ivq) v(xdut.xcore.xopen.ib_vi) v(xdut.xcore.cms) v(xdut.xcore.cmc)
+ v(xdut.xcore.cmfbi) v(xdut.xcore.cmfbq) v(xdut.xcore.xopen.isp) v(xdut.xcore.xopen.isn) v(xdut.xcore.xopen.iqp) v(xdut.xcore.xopen.iqn)
tran 50n 210u 0 200n
let out_i_common = (v(outip)+v(outin))/2
let out_q_common = (v(outqp)+v(outqn))/2
let ground_i_common = (v(xdut.xcore.xopen.isp)+v(xdut.xcore.xopen.isn))/2
let ground_q_common = (v(xdut.xcore.xopen.iqp)+v(xdut.xcore.xopen.iqn))/2
wrdata startup.dat v(xdut.xcore.xopen.ib_dac) v(xdut.xcore.xopen.ib_cas) v(xdut.xcore.xopen.ib_ivi) v(xdut.xcore.xopen.ib_ivq)
+ v(xdut.xcore.xopen.ib_vi) v(xdut.xcore.cms) v(xdut.xcore.cmc) v(xdut.xcore.cmfbi) v(xdut.xcore.cmfbq)
+ out_i_common out_q_common ground_i_common ground_q_common
.endc
.end
