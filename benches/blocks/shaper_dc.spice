* shaper array DC sweep
.param i0=20u is=12u cm=1.35 collector=2.2

* supply
vdd vdd 0 {vdd}

* PTAT bias, VT ln 8 over a unit-geometry rppd
vsense sense 0 1
xrsense sense 0 0 rppd w=2e-6 l=41.35e-6 m=1 b=0
bib vdd ib_dac i = 8.617333e-5*(temper+273.15)*2.0794415*(-i(vsense))

* codes, 1 is vdd
vindex0 index0 0 0
vindex1 index1 0 0
vindex2 index2 0 0
vindex3 index3 0 0
vindex4 index4 0 {vdd}
vquad0 quad0 0 0
vquad1 quad1 0 0
vquad2 quad2 0 0
vquad3 quad3 0 0
vquad4 quad4 0 {vdd}
vphase0 phase0 0 0
vphase1 phase1 0 0
vphase2 phase2 0 0
vphase3 phase3 0 0
vphase4 phase4 0 0
vphase5 phase5 0 {vdd}

* ramp, differential around cm
vcm cm 0 {cm}
vdiff diff 0 0
erp rampp cm diff 0 0.5
ern rampn cm diff 0 -0.5

* tails
itsa tsa 0 {i0+is}
itsb tsb 0 {i0-is}
itca tca 0 {i0+is}
itcb tcb 0 {i0-is}

* collector ammeters
vsp sp 0 {collector}
vsn sn 0 {collector}
vcp cp 0 {collector}
vcn cn 0 {collector}

* tap ammeters between the DAC and the ladders
vmst1 st1d st1 0
vmst2 st2d st2 0
vmst3 st3d st3 0
vmst4 st4d st4 0
vmct1 ct1d ct1 0
vmct2 ct2d ct2 0
vmct3 ct3d ct3 0
vmct4 ct4d ct4 0
vmiq iqd iq 0
vmspan ispand ispan 0

xcore 0 snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 tsa tsb tca tcb sp sn cp cn shaper_core
xstring vdd 0 rampp rampn snear sfar cnear cfar iq ip ipmid quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 quad_string
xdac vdd 0 ib_dac index0 index1 index2 index3 index4 st1d st2d st3d st4d ct1d ct2d ct3d ct4d
+ iqd cfar ip ipmid snear sfar ispand index_dac
xspan vdd 0 ispan rspanp rspann span_ref

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
option rshunt=1e12
let npoints = 64

* operating point at mid codes
op
let span = v(rspanp) - v(rspann)
let tap_ua = 1e6*i(vmst2)
let iq_ua = 1e6*i(vmiq)
let ispan_ua = 1e6*i(vmspan)
let emitter_v = v(tsa)
let tap_v = v(st2)
let iq_v = v(iqd)
let logic_v = v(vdd)
echo "span_v = $&span"
echo "rspanp_v = $&v(rspanp)"
echo "rspann_v = $&v(rspann)"
echo "tap_mid_ua = $&tap_ua"
echo "iq_mid_ua = $&iq_ua"
echo "ispan_ua = $&ispan_ua"
echo "emitter_mid_v = $&emitter_v"
echo "tap_node_v = $&tap_v"
echo "iq_node_v = $&iq_v"
let collector_v = v(sp)
echo "collector_v = $&collector_v"
wrdata op_mid.txt span v(st1) v(st2) v(st3) v(st4) v(snear) v(sfar) v(cnear) v(cfar) v(tsa) i(vmst1) i(vmst2) i(vmst3) i(vmst4) i(vmct1) i(vmct2) i(vmct3) i(vmct4) i(vmiq)

* one period of the ramp in 64 points, both signs of Is
let step = span/npoints
let start = -span/2
let stop = start + (npoints - 0.5)*step
set sweep = "$&start $&stop $&step"
set high = "$&logic_v"
rusage time
dc vdiff $sweep
wrdata sweep_mid_pos.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 8u
alter @itsb[dc] = 32u
alter @itca[dc] = 8u
alter @itcb[dc] = 32u
dc vdiff $sweep
wrdata sweep_mid_neg.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 32u
alter @itsb[dc] = 8u
alter @itca[dc] = 32u
alter @itcb[dc] = 8u
rusage time

* quadrature code ends
alter @vquad0[dc] = 0
alter @vquad1[dc] = 0
alter @vquad2[dc] = 0
alter @vquad3[dc] = 0
alter @vquad4[dc] = 0
dc vdiff $sweep
wrdata sweep_quad0_pos.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 8u
alter @itsb[dc] = 32u
alter @itca[dc] = 8u
alter @itcb[dc] = 32u
dc vdiff $sweep
wrdata sweep_quad0_neg.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 32u
alter @itsb[dc] = 8u
alter @itca[dc] = 32u
alter @itcb[dc] = 8u
alter @vquad0[dc] = $high
alter @vquad1[dc] = $high
alter @vquad2[dc] = $high
alter @vquad3[dc] = $high
alter @vquad4[dc] = $high
dc vdiff $sweep
wrdata sweep_quad31_pos.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 8u
alter @itsb[dc] = 32u
alter @itca[dc] = 8u
alter @itcb[dc] = 32u
dc vdiff $sweep
wrdata sweep_quad31_neg.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 32u
alter @itsb[dc] = 8u
alter @itca[dc] = 32u
alter @itcb[dc] = 8u
alter @vquad0[dc] = 0
alter @vquad1[dc] = 0
alter @vquad2[dc] = 0
alter @vquad3[dc] = 0
alter @vquad4[dc] = $high

* index codes for the span fit
alter @vindex0[dc] = 0
alter @vindex1[dc] = 0
alter @vindex2[dc] = $high
alter @vindex3[dc] = $high
alter @vindex4[dc] = 0
dc vdiff $sweep
wrdata sweep_index12_pos.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 8u
alter @itsb[dc] = 32u
alter @itca[dc] = 8u
alter @itcb[dc] = 32u
dc vdiff $sweep
wrdata sweep_index12_neg.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 32u
alter @itsb[dc] = 8u
alter @itca[dc] = 32u
alter @itcb[dc] = 8u
alter @vindex0[dc] = 0
alter @vindex1[dc] = 0
alter @vindex2[dc] = $high
alter @vindex3[dc] = 0
alter @vindex4[dc] = $high
dc vdiff $sweep
wrdata sweep_index20_pos.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 8u
alter @itsb[dc] = 32u
alter @itca[dc] = 8u
alter @itcb[dc] = 32u
dc vdiff $sweep
wrdata sweep_index20_neg.txt v(diff) v(tsa) v(tsb) v(tca) v(tcb) i(vsp) i(vsn) i(vcp) i(vcn) v(iqd) v(st1)
alter @itsa[dc] = 32u
alter @itsb[dc] = 8u
alter @itca[dc] = 32u
alter @itcb[dc] = 8u

* index code ends
alter @vindex0[dc] = 0
alter @vindex1[dc] = 0
alter @vindex2[dc] = 0
alter @vindex3[dc] = 0
alter @vindex4[dc] = 0
op
let tap_ua = 1e6*i(vmst2)
let iq_ua = 1e6*i(vmiq)
let ispan_ua = 1e6*i(vmspan)
echo "tap_index0_ua = $&tap_ua"
echo "iq_index0_ua = $&iq_ua"
echo "ispan_index0_ua = $&ispan_ua"
alter @vindex0[dc] = $high
alter @vindex1[dc] = $high
alter @vindex2[dc] = $high
alter @vindex3[dc] = $high
alter @vindex4[dc] = $high
op
let tap_ua = 1e6*i(vmst2)
let iq_ua = 1e6*i(vmiq)
let ispan_ua = 1e6*i(vmspan)
echo "tap_index31_ua = $&tap_ua"
echo "iq_index31_ua = $&iq_ua"
echo "ispan_index31_ua = $&ispan_ua"
rusage all
.endc
.end
