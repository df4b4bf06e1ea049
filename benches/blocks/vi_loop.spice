V/I converter Vbe/R loop: return ratio and start-up

* supply and PTAT reference model, as vi_dc
.param rise=10u
vsup VDD 0 dc {vdd} pwl(0 0 {rise} {vdd})
vref rref 0 1
xrref rref 0 0 rppd w=1e-6 l=20.4e-6 b=0 m=1
bptat IPTAT 0 I = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vref))*min(1, max(v(IPTAT), 0)/0.2)

* cells, cosine tail copies at mid QGAIN
xbias VDD 0 IPTAT nc_dac nc_cas nc_ivi nc_ivq IB_VI bias
xvi VDD 0 VIP VIN IB_VI TSA TSB TCA TCB GA GB VCN PC QCO QCI vi_converter
xqgain VDD 0 GA GB VCN PC TCA TCB 0 0 0 0 QG4 qgain_trim
vqg4 QG4 0 {vdd}

* loads of the unused bias outputs
vdac nc_dac 0 0.9
vcas nc_cas 0 0.9
vivi nc_ivi 0 0.9
vivq nc_ivq 0 0.9

* core emitters held as ammeters, input at its common mode
vtsa TSA 0 1.2
vtsb TSB 0 1.2
vtca TCA 0 1.2
vtcb TCB 0 1.2
vip VIP 0 1.2
vin VIN 0 1.2

* Vbe/R loop break: a series voltage source from QCO to QCI and a current source into QCI, both
* zero at DC, so the operating point is that of the closed loop
vbreak QCI QCO dc 0 ac 0
ibreak 0 QCI dc 0 ac 0

.control
set num_threads=1
echo "vi_loop: operating point"
op
let tsa_op_ua = -i(vtsa)*1e6
let vbe_v = v(xvi.nb)
let vce_v = v(xvi.qcc)
let vbc_v = vbe_v - vce_v
print tsa_op_ua vbe_v vce_v vbc_v v(QCO) v(VCN)

* return ratio by double injection: Tv from the series source alone, Ti from the shunt source
* alone, T = (Tv Ti - 1)/(Tv + Ti + 2)
echo "vi_loop: return ratio"
alter vbreak ac = 1
ac dec 20 1 10g
alter vbreak ac = 0
alter ibreak ac = 1
ac dec 20 1 10g
let tv = -ac1.v(QCO)/ac1.v(QCI)
let returned = -ac2.i(vbreak)
let ti = -returned/(returned + 1)
let ratio = (tv*ti - 1)/(tv + ti + 2)
let ratio_mag = mag(ratio)
let ratio_deg = 180/pi*cph(ratio)
let loop_gain_db = db(ratio)[0]
let low_phase_deg = ratio_deg[0]
meas ac unity when ratio_mag=1 fall=1
meas ac unity_deg find ratio_deg when ratio_mag=1 fall=1
let unity_mhz = unity/1e6
let pm_deg = 180 + unity_deg
print loop_gain_db low_phase_deg unity_mhz pm_deg

* start-up from supply ramps of 1, 10 and 100 us: time from the ramp's start to the tail current
* within 1 % of its operating point for good.
echo "vi_loop: start-up from supply ramps"
alterparam rise = 1u
reset
tran 20n 41u 0 200n
let tail_error = abs(i(vtsa)*1e6 + op1.tsa_op_ua)/op1.tsa_op_ua
meas tran settle when tail_error=0.01 cross=last
meas tran tsa_end find i(vtsa) at=41u
let settle_1us_us = settle*1e6
let end_error_1us_pct = -100*(tsa_end*1e6 + op1.tsa_op_ua)/op1.tsa_op_ua
print settle_1us_us end_error_1us_pct

alterparam rise = 10u
reset
tran 20n 50u 0 200n
let tail_error = abs(i(vtsa)*1e6 + op1.tsa_op_ua)/op1.tsa_op_ua
meas tran settle when tail_error=0.01 cross=last
meas tran tsa_end find i(vtsa) at=50u
let settle_10us_us = settle*1e6
let end_error_10us_pct = -100*(tsa_end*1e6 + op1.tsa_op_ua)/op1.tsa_op_ua
print settle_10us_us end_error_10us_pct

alterparam rise = 100u
reset
tran 20n 140u 0 200n
let tail_error = abs(i(vtsa)*1e6 + op1.tsa_op_ua)/op1.tsa_op_ua
meas tran settle when tail_error=0.01 cross=last
meas tran tsa_end find i(vtsa) at=140u
let settle_100us_us = settle*1e6
let end_error_100us_pct = -100*(tsa_end*1e6 + op1.tsa_op_ua)/op1.tsa_op_ua
print settle_100us_us end_error_100us_pct
rusage all
.endc
.end
