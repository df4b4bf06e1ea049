I/V amplifier transient at full scale
* supplies and bias
Vddi vddi 0 {vdd}
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Bib1 vddb ibi I = 10u*(temper+273.15)/300.15
Bib2 vddb ibq I = 10u*(temper+273.15)/300.15
Bic vddb ibc I = 10u*(temper+273.15)/300.15

* core emitters and ladder taps at their typical levels with the ramp common mode at 1.2 V
Vemitter emitter 0 1.05
Vbase base 0 1.8

* ramp at its common mode
Vrp rp 0 1.2
Vrn rn 0 1.2
Rrp rp rampp 50
Rrn rn rampn 50

* shaper collector sums, full scale at 10 kHz
Bsp sp 0 I = 20u + 4.7u*sin(2*pi*10k*time)^2
Bsn sn 0 I = 20u - 4.7u*sin(2*pi*10k*time)^2
Bcp cp 0 I = 20u + 4.7u*sin(2*pi*10k*time)*cos(2*pi*10k*time)
Bcn cn 0 I = 20u - 4.7u*sin(2*pi*10k*time)*cos(2*pi*10k*time)

* swing test sources, zero during the transient
Isw sp sn dc 0
Iswr sn sp dc 0

Xcas vddc 0 rampp rampn ibc sp sn cp cn xsp xsn xcp xcn cms cmc emitter emitter emitter emitter base base shaper_cascode
Xi vddi 0 ibi xsp xsn oip oin oip oin cmi cmi cms iv_amp
Xq vddi 0 ibq xcp xcn oqp oqn oqp oqn cmq cmq cmc iv_amp

* output loads
Clip oip 0 10p
Clin oin 0 10p
Rli oip oin 200k
Clqp oqp 0 10p
Clqn oqn 0 10p
Rlq oqp oqn 200k

.control
set num_threads=1
save oip oin oqp oqn xsp xsn xcp xcn sp sn cp cn vddi#branch vddc#branch
tran 0.1u 300u 0 0.2u
echo "transient done"
let vdi = v(oip)-v(oin)
let vexp = 216k*9.4u*sin(2*pi*10k*time)^2
let verr = vdi - vexp
let ocm = (v(oip)+v(oin))/2
let vgcm = (v(xsp)+v(xsn))/2
let vgdiff = v(xsp)-v(xsn)
let idd_iv = -i(vddi)
let idd_cas = -i(vddc)
meas tran out_diff_max max vdi from=100u to=300u
meas tran out_diff_min min vdi from=100u to=300u
meas tran outp_max max v(oip) from=100u to=300u
meas tran outp_min min v(oip) from=100u to=300u
meas tran outn_max max v(oin) from=100u to=300u
meas tran outn_min min v(oin) from=100u to=300u
meas tran out_diff_mean avg vdi from=100u to=300u
meas tran exp_diff_mean avg vexp from=100u to=300u
meas tran out_cm_avg avg ocm from=100u to=300u
meas tran out_cm_max max ocm from=100u to=300u
meas tran out_cm_min min ocm from=100u to=300u
meas tran vg_cm_avg avg vgcm from=100u to=300u
meas tran vg_cm_min min vgcm from=100u to=300u
meas tran vg_cm_max max vgcm from=100u to=300u
meas tran vg_diff_pk max vgdiff from=100u to=300u
meas tran cas_src_min_sp min v(sp) from=100u to=300u
meas tran cas_src_min_sn min v(sn) from=100u to=300u
meas tran cas_src_min_cp min v(cp) from=100u to=300u
meas tran cas_src_min_cn min v(cn) from=100u to=300u
meas tran cas_src_max_sp max v(sp) from=100u to=300u
meas tran cas_src_max_sn max v(sn) from=100u to=300u
meas tran cas_drain_min_cp min v(xcp) from=100u to=300u
meas tran idd_iv_avg avg idd_iv from=100u to=300u
meas tran idd_cas_avg avg idd_cas from=100u to=300u
let idd_per_amp_ua = idd_iv_avg*0.5e6
let idd_cascode_ua = idd_cas_avg*1e6
print idd_per_amp_ua idd_cascode_ua

* output range, 1.25 V per side from half supply at this corner's gain
let ipk = 5.787e-6*exp_diff_mean/out_diff_mean
set ipk_value = "$&ipk"
alter Isw dc = $ipk_value
op
let outp_high = v(oip)
let outn_low = v(oin)
let swing_err_high_mv = (v(oip)-v(oin)-2.5)*1000
print outp_high outn_low swing_err_high_mv
alter Isw dc = 0
alter Iswr dc = $ipk_value
op
let outp_low = v(oip)
let outn_high = v(oin)
let swing_err_low_mv = (v(oip)-v(oin)+2.5)*1000
echo "swing points done"
print outp_low outn_high swing_err_low_mv
rusage all
.endc
.end
