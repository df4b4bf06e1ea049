* shaper cascode headroom over a ramp period
.param cm=1.2 vin=0.5 vicm=1.2

* supplies, the cascode cell on its own ammeter
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* PTAT bias, VT ln 8 over a kit rppd as in the channel benches, so that the collector offset
* (IPTAT times an rppd) holds over the resistor corners as it does on the chip
.include ../instruments.spice
xiptat iptat vdd 0 iptat_source

* unused bias outputs
vdump dump 0 1.5
vdumpb ib_ivi dump 0
vdumpc ib_ivq dump 0

* codes at mid, 1 is vdd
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
vqgain4 qgain4 0 {vdd}

* ramp, 50 ohm per pin
vcm rcm 0 {cm}
vdiff diff 0 0
erp rampps rcm diff 0 0.5
ern rampns rcm diff 0 -0.5
rrp rampps rampp 50
rrn rampns rampn 50

* pickup input at DC
vvip vip 0 {vicm+vin/2}
vvin vin 0 {vicm-vin/2}

* virtual grounds where the amplifiers hold them
vxsp xsp 0 {vdd-0.5}
vxsn xsn 0 {vdd-0.5}
vxcp xcp 0 {vdd-0.5}
vxcn xcn 0 {vdd-0.5}

* common-mode gate from a matched diode at 24 uA
icm cms 0 24u
xmcm cms cms qcm vdd sg13_hv_pmos w=40u l=2u ng=1 m=1 as=13.6p ad=13.6p ps=80.68u pd=80.68u
xrcm vdd qcm 0 rppd w=1e-6 l=9.6e-6 m=1 b=0
vcmc cmc cms 0

xbias vdd 0 iptat ib_dac ib_cas ib_ivi ib_ivq ib_vi bias
xvi vdd 0 vip vin ib_vi tsa tsb tca tcb ga gb vcn pc qc qc vi_converter
xqgain vdd 0 ga gb vcn pc tca tcb 0 0 0 0 qgain4 qgain_trim
xcore 0 snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 tsa tsb tca tcb sp sn cp cn shaper_core
xstring vdd 0 rampp rampn snear sfar cnear cfar iq ip ipmid quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 quad_string
xdac vdd 0 ib_dac index0 index1 index2 index3 index4 st1 st2 st3 st4 ct1 ct2 ct3 ct4
+ iq cfar ip ipmid snear sfar ispan index_dac
xspan vdd 0 ispan rspanp rspann span_ref
xcas vddc 0 rampp rampn ib_cas sp sn cp cn xsp xsn xcp xcn cms cmc tsa tsb tca tcb st2 ct2 diode bot shaper_cascode
xdiode diode bot 0 cascode_diode

.control
set num_threads=1
option numdgt=7
let npoints = 32
save all
save @n.xcas.xmn1.nsg13_hv_nmos[vdss] @n.xcas.xmn2.nsg13_hv_nmos[vdss] @n.xcas.xmn3.nsg13_hv_nmos[vdss] @n.xcas.xmn4.nsg13_hv_nmos[vdss]
save @n.xcas.xmp2.nsg13_hv_pmos[vdss] @n.xcas.xmp2.nsg13_hv_pmos[vds]
save @n.xvi.xmmctsa.nsg13_hv_nmos[vdss] @n.xvi.xmmctsb.nsg13_hv_nmos[vdss] @n.xqgain.xmnfac.nsg13_hv_nmos[vdss] @n.xqgain.xmnfbc.nsg13_hv_nmos[vdss]
save @n.xvi.xmmbtsa.nsg13_hv_nmos[vdss] @n.xvi.xmmbtsb.nsg13_hv_nmos[vdss] @n.xqgain.xmnfau.nsg13_hv_nmos[vdss] @n.xqgain.xmnfbu.nsg13_hv_nmos[vdss]
save @n.xvi.xmsubc0.nsg13_hv_pmos[vdss] @n.xvi.xmsubc5.nsg13_hv_pmos[vdss] @n.xvi.xmsubc10.nsg13_hv_pmos[vdss] @n.xvi.xmsubc15.nsg13_hv_pmos[vdss]

* operating point at mid ramp
op
let span = v(rspanp) - v(rspann)
let supply = v(vdd)
let cell_ua = -1e6*i(vddc)
let cm_ua = 1e6*abs(@n.xcas.xmq1.nsg13_hv_pmos[ids])
let chain_ua = 1e6*abs(@n.xcas.xmp2.nsg13_hv_pmos[ids])
let follower_ua = 1e6*abs(@n.xcas.xmf1.nsg13_hv_pmos[ids])
let diode_ua = 1e6*abs(@n.xcas.xml1.nsg13_hv_pmos[ids])
let gate_v = v(xcas.gc)
let offset_v = v(xcas.top) - v(bot)
let tail_mean_v = (v(tsa) + v(tsb) + v(tca) + v(tcb))/4
let sense_error_mv = 1e3*(v(bot) - tail_mean_v)
echo "span_v = $&span"
echo "cell_supply_ua = $&cell_ua"
echo "cm_source_ua = $&cm_ua"
echo "chain_ua = $&chain_ua"
echo "follower_ua = $&follower_ua"
echo "sense_diode_ua = $&diode_ua"
echo "gate_mid_v = $&gate_v"
echo "collector_offset_v = $&offset_v"
echo "tail_mean_mid_v = $&tail_mean_v"
echo "sense_error_mv = $&sense_error_mv"
print v(ib_cas) v(xcas.fm) v(bot) v(xcas.top) v(tsa) v(tsb) v(tca) v(tcb) v(sp) v(sn) v(cp) v(cn)

* one ramp period, both pickup signs
* min(a,b) = (a+b)/2 - |a-b|/2
let step = span/npoints
let start = -span/2
let stop = span/2
set sweep = "$&start $&stop $&step"
set supply = "$&supply"
foreach sign pos neg
  dc vdiff $sweep

* npn13G2 collector-emitter, every collector against every emitter
  let cs_lo = (v(sp)+v(sn))/2 - abs(v(sp)-v(sn))/2
  let cs_hi = (v(sp)+v(sn))/2 + abs(v(sp)-v(sn))/2
  let cc_lo = (v(cp)+v(cn))/2 - abs(v(cp)-v(cn))/2
  let cc_hi = (v(cp)+v(cn))/2 + abs(v(cp)-v(cn))/2
  let es_lo = (v(tsa)+v(tsb))/2 - abs(v(tsa)-v(tsb))/2
  let es_hi = (v(tsa)+v(tsb))/2 + abs(v(tsa)-v(tsb))/2
  let ec_lo = (v(tca)+v(tcb))/2 - abs(v(tca)-v(tcb))/2
  let ec_hi = (v(tca)+v(tcb))/2 + abs(v(tca)-v(tcb))/2
  let a = vecmin(cs_lo - es_hi)
  let b = vecmin(cc_lo - ec_hi)
  let vce_min = (a+b)/2 - abs(a-b)/2
  let a = vecmax(cs_hi - es_lo)
  let b = vecmax(cc_hi - ec_lo)
  let vce_max = (a+b)/2 + abs(a-b)/2
  let a = vecmin(es_lo)
  let b = vecmin(ec_lo)
  let tail_min = (a+b)/2 - abs(a-b)/2

* cascode drain-source over its saturation voltage
  let a = vecmin(v(xsp) - v(sp) - @n.xcas.xmn1.nsg13_hv_nmos[vdss])
  let b = vecmin(v(xsn) - v(sn) - @n.xcas.xmn2.nsg13_hv_nmos[vdss])
  let s = (a+b)/2 - abs(a-b)/2
  let a = vecmin(v(xcp) - v(cp) - @n.xcas.xmn3.nsg13_hv_nmos[vdss])
  let b = vecmin(v(xcn) - v(cn) - @n.xcas.xmn4.nsg13_hv_nmos[vdss])
  let c = (a+b)/2 - abs(a-b)/2
  let cas_margin = (s+c)/2 - abs(s-c)/2

* cascode gate against the supply, chain source over saturation
  let gate_max = vecmax(v(xcas.gc))
  let gate_headroom = $supply - gate_max
  let chain_margin = vecmin(@n.xcas.xmp2.nsg13_hv_pmos[vds] - @n.xcas.xmp2.nsg13_hv_pmos[vdss])

* V/I and Q gain tail sinks: cascode and mirror device over saturation
  let a = vecmin(v(tsa) - v(xvi.ztsa) - @n.xvi.xmmctsa.nsg13_hv_nmos[vdss])
  let b = vecmin(v(tsb) - v(xvi.ztsb) - @n.xvi.xmmctsb.nsg13_hv_nmos[vdss])
  let s = (a+b)/2 - abs(a-b)/2
  let a = vecmin(v(tca) - v(xqgain.zfa) - @n.xqgain.xmnfac.nsg13_hv_nmos[vdss])
  let b = vecmin(v(tcb) - v(xqgain.zfb) - @n.xqgain.xmnfbc.nsg13_hv_nmos[vdss])
  let c = (a+b)/2 - abs(a-b)/2
  let sink_cas_margin = (s+c)/2 - abs(s-c)/2
  let a = vecmin(v(xvi.ztsa) - @n.xvi.xmmbtsa.nsg13_hv_nmos[vdss])
  let b = vecmin(v(xvi.ztsb) - @n.xvi.xmmbtsb.nsg13_hv_nmos[vdss])
  let s = (a+b)/2 - abs(a-b)/2
  let a = vecmin(v(xqgain.zfa) - @n.xqgain.xmnfau.nsg13_hv_nmos[vdss])
  let b = vecmin(v(xqgain.zfb) - @n.xqgain.xmnfbu.nsg13_hv_nmos[vdss])
  let c = (a+b)/2 - abs(a-b)/2
  let sink_mirror_margin = (s+c)/2 - abs(s-c)/2

* V/I subtracting sources into the tails
  let a = vecmin(v(xvi.y0) - v(tsa) - @n.xvi.xmsubc0.nsg13_hv_pmos[vdss])
  let b = vecmin(v(xvi.y5) - v(tsb) - @n.xvi.xmsubc5.nsg13_hv_pmos[vdss])
  let s = (a+b)/2 - abs(a-b)/2
  let a = vecmin(v(xvi.y10) - v(tca) - @n.xvi.xmsubc10.nsg13_hv_pmos[vdss])
  let b = vecmin(v(xvi.y15) - v(tcb) - @n.xvi.xmsubc15.nsg13_hv_pmos[vdss])
  let c = (a+b)/2 - abs(a-b)/2
  let source_margin = (s+c)/2 - abs(s-c)/2

  let tsa_mid = v(tsa)[16]
  foreach fig tsa_mid vce_min vce_max tail_min cas_margin gate_max gate_headroom chain_margin sink_cas_margin sink_mirror_margin source_margin
    let r = $fig
    echo "{$fig}_{$sign}_v = $&r"
  end

* pickup at minus full scale for the second pass
  alter @vvip[dc] = 0.95
  alter @vvin[dc] = 1.45
end
rusage all
.endc
.end
