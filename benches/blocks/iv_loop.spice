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
Xcas1 vdd 0 rampp1 rampn1 ibc1 sp1 sn1 cp1 cn1 xsp1 xsn1 xcp1 xcn1 cms1 cmc1 emitter emitter emitter emitter base base diode1 bot1 shaper_cascode
Xdiode1 diode1 bot1 0 cascode_diode
Isp1 sp1 0 20u
Isn1 sn1 0 20u
Icp1 cp1 0 20u
Icn1 cn1 0 20u
Xi1 vdd 0 ib1 xsp1 xsn1 oip1 oin1 fbp1 fbn1 cmo1 cmo1 cms1 iv_amp
Xq1 vdd 0 ib2 xcp1 xcn1 oqp1 oqn1 oqp1 oqn1 cmq1 cmq1 cmc1 iv_amp
Vbp fbp1 oip1 dc 0 ac 0
Ibp 0 fbp1 dc 0 ac 0
Vbn fbn1 oin1 dc 0 ac 0
Ibn 0 fbn1 dc 0 ac 0
Cl1p oip1 0 10p
Cl1n oin1 0 10p
Rl1 oip1 oin1 200k
Cl1qp oqp1 0 10p
Cl1qn oqn1 0 10p
Rl1q oqp1 oqn1 200k

* output common-mode loop broken at CMO and CMI
Xcas2 vdd 0 rampp2 rampn2 ibc2 sp2 sn2 cp2 cn2 xsp2 xsn2 xcp2 xcn2 cms2 cmc2 emitter emitter emitter emitter base base diode2 bot2 shaper_cascode
Xdiode2 diode2 bot2 0 cascode_diode
Isp2 sp2 0 20u
Isn2 sn2 0 20u
Icp2 cp2 0 20u
Icn2 cn2 0 20u
Xi2 vdd 0 ib3 xsp2 xsn2 oip2 oin2 oip2 oin2 cmo2 cmi2 cms2 iv_amp
Xq2 vdd 0 ib4 xcp2 xcn2 oqp2 oqn2 oqp2 oqn2 cmq2 cmq2 cmc2 iv_amp
Vbc cmi2 cmo2 dc 0 ac 0
Ibc 0 cmi2 dc 0 ac 0
Cl2p oip2 0 10p
Cl2n oin2 0 10p
Rl2 oip2 oin2 200k
Cl2qp oqp2 0 10p
Cl2qn oqn2 0 10p
Rl2q oqp2 oqn2 200k

* input common-mode loop broken at ICO
Xcas3 vdd 0 rampp3 rampn3 ibc3 sp3 sn3 cp3 cn3 xsp3 xsn3 xcp3 xcn3 cms3 cmc3 emitter emitter emitter emitter base base diode3 bot3 shaper_cascode
Xdiode3 diode3 bot3 0 cascode_diode
Isp3 sp3 0 20u
Isn3 sn3 0 20u
Icp3 cp3 0 20u
Icn3 cn3 0 20u
Xi3 vdd 0 ib5 xsp3 xsn3 oip3 oin3 oip3 oin3 cmo3 cmo3 ico3 iv_amp
Xq3 vdd 0 ib6 xcp3 xcn3 oqp3 oqn3 oqp3 oqn3 cmq3 cmq3 cmc3 iv_amp
Vbi cms3 ico3 dc 0 ac 0
Ibi 0 cms3 dc 0 ac 0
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
let cas_bot = v(bot1)
let ico = v(cms1)
let idd_ma = -i(vdd)*1000
print vg_cm out_cm cas_src cas_gate cas_top cas_bot ico idd_ma
* Each copy is broken by a series voltage source and a shunt current source, both zero at DC.
* The copies share only ideal sources, so one run injects into all three: first a series voltage,
* then a shunt current, and luzquad.post iv_loop combines the two runs of each loop.
set wr_singlescale
set wr_vecnames
alter vbp acmag = 1
alter vbn acmag = -1
alter vbc acmag = 1
alter vbi acmag = 1
ac dec 20 10 1e9
echo "voltage injection done"
let returned_real = real(v(oip1) - v(oin1))
let returned_imag = imag(v(oip1) - v(oin1))
let forward_real = real(v(fbp1) - v(fbn1))
let forward_imag = imag(v(fbp1) - v(fbn1))
wrdata iv_loop_dm_voltage returned_real returned_imag forward_real forward_imag
let returned_real = real(v(cmo2))
let returned_imag = imag(v(cmo2))
let forward_real = real(v(cmi2))
let forward_imag = imag(v(cmi2))
wrdata iv_loop_cmfb_voltage returned_real returned_imag forward_real forward_imag
let returned_real = real(v(ico3))
let returned_imag = imag(v(ico3))
let forward_real = real(v(cms3))
let forward_imag = imag(v(cms3))
wrdata iv_loop_icm_voltage returned_real returned_imag forward_real forward_imag
alter vbp acmag = 0
alter vbn acmag = 0
alter vbc acmag = 0
alter vbi acmag = 0
alter ibp acmag = 1
alter ibn acmag = -1
alter ibc acmag = 1
alter ibi acmag = 1
ac dec 20 10 1e9
echo "current injection done"
* the series source's current flows from the forward side to the return side
let returned = i(vbn) - i(vbp)
let returned_real = real(returned)
let returned_imag = imag(returned)
let forward_real = real(returned + 2)
let forward_imag = imag(returned + 2)
wrdata iv_loop_dm_current returned_real returned_imag forward_real forward_imag
let returned = -i(vbc)
let returned_real = real(returned)
let returned_imag = imag(returned)
let forward_real = real(returned + 1)
let forward_imag = imag(returned + 1)
wrdata iv_loop_cmfb_current returned_real returned_imag forward_real forward_imag
let returned = -i(vbi)
let returned_real = real(returned)
let returned_imag = imag(returned)
let forward_real = real(returned + 1)
let forward_imag = imag(returned + 1)
wrdata iv_loop_icm_current returned_real returned_imag forward_real forward_imag
rusage all
.endc
.end
