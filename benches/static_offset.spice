luzquad static offset: zero input, ramp held at mid span, one output reading in each chop state

.include fixture.spice

* One stair of zero input at the middle of the span, and one REF edge between the two readings.
* The mean of the two chop states is the offset that follows the swap (the I/V amplifiers' own),
* and half their difference is the chopped offset of the cores at that ramp point.
.param tester=1 stair_points=1 stair_levels=1 stair_first=0 stair_step=0
.param stair_start=80u stair_hold=40u stair_edge=2u

.control
save v(outip) v(outin) v(outqp) v(outqn) v(chopo)
tran 1u 160u 0 2u

* read each chop state at the end of its stair
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
meas tran i_first find out_i at=119u
meas tran q_first find out_q at=119u
meas tran chop_first find v(chopo) at=119u
meas tran i_second find out_i at=159u
meas tran q_second find out_q at=159u
meas tran chop_second find v(chopo) at=159u

* offsets in mV
let static_i_mv = 500*(i_first + i_second)
let static_q_mv = 500*(q_first + q_second)
let chopped_i_mv = 500*(i_first - i_second)
let chopped_q_mv = 500*(q_first - q_second)
let chop_change_v = chop_second - chop_first
print static_i_mv static_q_mv chopped_i_mv chopped_q_mv chop_change_v
rusage all
.endc
.end
