I/V amplifier loop gains
* supplies and bias
Vdd vdd 0 {vdd}
Bib1 vdd ib1 I = 10u*(temper+273.15)/300.15
Bib2 vdd ib2 I = 10u*(temper+273.15)/300.15
Bib3 vdd ib3 I = 10u*(temper+273.15)/300.15
Bib4 vdd ib4 I = 10u*(temper+273.15)/300.15
Bib5 vdd ib5 I = 10u*(temper+273.15)/300.15
Bib6 vdd ib6 I = 10u*(temper+273.15)/300.15
Bic1 vdd ibc1 I = 10u*(temper+273.15)/300.15
Bic2 vdd ibc2 I = 10u*(temper+273.15)/300.15
Bic3 vdd ibc3 I = 10u*(temper+273.15)/300.15

* core emitters and ladder taps at their typical levels with the ramp common mode at 1.2 V
Vemitter emitter 0 1.05
Vbase base 0 1.8

* ramp at its common mode
Vrp rp 0 1.2
Vrn rn 0 1.2
Rrp1 rp rampp1 50
Rrn1 rn rampn1 50
Rrp2 rp rampp2 50
Rrn2 rn rampn2 50
Rrp3 rp rampp3 50
Rrn3 rn rampn3 50

* differential loop broken at FBP and FBN
Xcas1 vdd 0 rampp1 rampn1 ibc1 sp1 sn1 cp1 cn1 xsp1 xsn1 xcp1 xcn1 cms1 cmc1 emitter emitter emitter emitter base base shaper_cascode
Isp1 sp1 0 20u
Isn1 sn1 0 20u
Icp1 cp1 0 20u
Icn1 cn1 0 20u
Xi1 vdd 0 ib1 xsp1 xsn1 oip1 oin1 fbp1 fbn1 cmo1 cmo1 cms1 iv_amp
Xq1 vdd 0 ib2 xcp1 xcn1 oqp1 oqn1 oqp1 oqn1 cmq1 cmq1 cmc1 iv_amp
Lbp oip1 fbp1 1G
Lbn oin1 fbn1 1G
Cbp fbp1 injp 1
Cbn fbn1 injn 1
Vinjp injp 0 dc 0 ac 0.5
Vinjn injn 0 dc 0 ac -0.5
Cl1p oip1 0 10p
Cl1n oin1 0 10p
Rl1 oip1 oin1 200k
Cl1qp oqp1 0 10p
Cl1qn oqn1 0 10p
Rl1q oqp1 oqn1 200k

* output common-mode loop broken at CMO and CMI
Xcas2 vdd 0 rampp2 rampn2 ibc2 sp2 sn2 cp2 cn2 xsp2 xsn2 xcp2 xcn2 cms2 cmc2 emitter emitter emitter emitter base base shaper_cascode
Isp2 sp2 0 20u
Isn2 sn2 0 20u
Icp2 cp2 0 20u
Icn2 cn2 0 20u
Xi2 vdd 0 ib3 xsp2 xsn2 oip2 oin2 oip2 oin2 cmo2 cmi2 cms2 iv_amp
Xq2 vdd 0 ib4 xcp2 xcn2 oqp2 oqn2 oqp2 oqn2 cmq2 cmq2 cmc2 iv_amp
Lbc cmo2 cmi2 1G
Cbc cmi2 injc 1
Vinjc injc 0 dc 0 ac 1
Cl2p oip2 0 10p
Cl2n oin2 0 10p
Rl2 oip2 oin2 200k
Cl2qp oqp2 0 10p
Cl2qn oqn2 0 10p
Rl2q oqp2 oqn2 200k

* input common-mode loop broken at ICO
Xcas3 vdd 0 rampp3 rampn3 ibc3 sp3 sn3 cp3 cn3 xsp3 xsn3 xcp3 xcn3 cms3 cmc3 emitter emitter emitter emitter base base shaper_cascode
Isp3 sp3 0 20u
Isn3 sn3 0 20u
Icp3 cp3 0 20u
Icn3 cn3 0 20u
Xi3 vdd 0 ib5 xsp3 xsn3 oip3 oin3 oip3 oin3 cmo3 cmo3 ico3 iv_amp
Xq3 vdd 0 ib6 xcp3 xcn3 oqp3 oqn3 oqp3 oqn3 cmq3 cmq3 cmc3 iv_amp
Lbi ico3 cms3 1G
Cbi cms3 inji 1
Vinji inji 0 dc 0 ac 1
* keep the CMS gate load on the amplifier side
Cico ico3 0 0.5p
Cl3p oip3 0 10p
Cl3n oin3 0 10p
Rl3 oip3 oin3 200k
Cl3qp oqp3 0 10p
Cl3qn oqn3 0 10p
Rl3q oqp3 oqn3 200k

.control
set num_threads=1
op
echo "operating point done"
let vg_cm = (v(xsp1)+v(xsn1))/2
let out_cm = (v(oip1)+v(oin1))/2
let cas_src = v(sp1)
let cas_gate = v(xcas1.gc)
let cas_top = v(xcas1.top)
let cas_bot = v(xcas1.bot)
let ico = v(cms1)
let idd_ma = -i(vdd)*1000
print vg_cm out_cm cas_src cas_gate cas_top cas_bot ico idd_ma
ac dec 40 10 1e9
echo "ac sweep done"
let tdm = -(v(oip1)-v(oin1))/(v(fbp1)-v(fbn1))
let tcm = -v(cmo2)/v(cmi2)
let tic = -v(ico3)/v(cms3)
let dbdm = db(tdm)
let dbcm = db(tcm)
let dbic = db(tic)
let phdm = 180/pi*cph(tdm)
let phcm = 180/pi*cph(tcm)
let phic = 180/pi*cph(tic)
meas ac dc_gain_dm_db find dbdm at=10
meas ac ugf_dm_hz when dbdm=0 fall=1
meas ac ph_dm find phdm when dbdm=0 fall=1
meas ac dc_gain_cmfb_db find dbcm at=10
meas ac ugf_cmfb_hz when dbcm=0 fall=1
meas ac ph_cmfb find phcm when dbcm=0 fall=1
meas ac dc_gain_icm_db find dbic at=10
meas ac ugf_icm_hz when dbic=0 fall=1
meas ac ph_icm find phic when dbic=0 fall=1
let pm_dm_deg = 180 + ph_dm
let pm_cmfb_deg = 180 + ph_cmfb
let pm_icm_deg = 180 + ph_icm
print pm_dm_deg pm_cmfb_deg pm_icm_deg
rusage all
.endc
.end
