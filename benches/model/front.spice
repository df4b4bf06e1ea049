luzquad model: V/I converter and shaper section at the codes, DC transfer and DC shapes

.include ../instruments.spice
.include code_pins.spice

.param ramp_common=1.2 input_common=1.2 vce=0.68

* supplies and PTAT bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
xptat iptat bench 0 iptat_source
xbias vdd 0 iptat ib_dac ib_cas ib_ivi ib_ivq ib_vi bias

* loads of the bias outputs for the cascodes and amplifiers
vcas ib_cas 0 0.9
vivi ib_ivi 0 0.9
vivq ib_ivq 0 0.9

* differential input at the V/I gates
vcm cm 0 {input_common}
vd vd 0 0
evp vip cm vd 0 0.5
evn vin cm vd 0 -0.5

* V/I converter and cosine tail copies
xvi vdd 0 vip vin ib_vi tsa tsb tca tcb ga gb vcn pc qc qc vi_converter
xqgain vdd 0 ga gb vcn pc tca tcb qgain0 qgain1 qgain2 qgain3 qgain4 qgain_trim

* tail ammeters between the V/I and the core emitters
vmsa esa tsa 0
vmsb esb tsb 0
vmca eca tca 0
vmcb ecb tcb 0

* tap, offset and span currents with tap ammeters
xdac vdd 0 ib_dac index0 index1 index2 index3 index4 st1d st2d st3d st4d ct1d ct2d ct3d ct4d
+ iq cfar ip ipmid snear sfar ispan index_dac
vmst1 st1d st1 0
vmst2 st2d st2 0
vmst3 st3d st3 0
vmst4 st4d st4 0
vmct1 ct1d ct1 0
vmct2 ct2d ct2 0
vmct3 ct3d ct3 0
vmct4 ct4d ct4 0

* strings, cores and span replica
xstring vdd 0 rampp rampn snear sfar cnear cfar iq ip ipmid quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 quad_string
xcore 0 snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 esa esb eca ecb sp sn cp cn shaper_core
xspan vdd 0 ispan rspanp rspann span_ref
rspanload rspanp rspann 100meg

* ramp pins at a fraction of the span, as the tester forces them
vfraction fraction 0 0
brampp rampp 0 v = {ramp_common} + v(fraction)*v(rspanp,rspann)/2
brampn rampn 0 v = {ramp_common} - v(fraction)*v(rspanp,rspann)/2

* Collectors are held vce above the mean emitter, where the cascodes hold them in the channel
* (their gates follow the tails), with ammeters.
bhold hold 0 v = (v(esa) + v(esb) + v(eca) + v(ecb))/4 + {vce}
vsp hold sp 0
vsn hold sn 0
vcp hold cp 0
vcn hold cn 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* V/I transfer at mid-ramp, with the bias, tap and span figures of each point
dc vd -0.5 0.5 0.125
wrdata front_vi.dat v(vd) i(vmsa) i(vmsb) i(vmca) i(vmcb) v(rspanp,rspann)
+ i(vmst1) i(vmst2) i(vmst3) i(vmst4) i(vmct1) i(vmct2) i(vmct3) i(vmct4)
+ i(vsp) i(vsn) i(vcp) i(vcn) v(esa) v(esb) v(eca) v(ecb) v(st2) v(ct2) v(hold)
rusage time

* DC shapes on 32 half-step points at plus and minus full scale
dc vfraction -0.484375 0.484375 0.03125 vd -0.5 0.5 1
wrdata front_shapes.dat v(fraction) v(vd) i(vsp) i(vsn) i(vcp) i(vcn) i(vmsa) i(vmsb) i(vmca) i(vmcb)
rusage all
.endc
.end
