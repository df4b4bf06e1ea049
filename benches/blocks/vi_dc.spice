V/I converter DC transfer with its bias

* supply and PTAT reference model
vsup VDD 0 dc {vdd} pwl(0 0 10u {vdd})
vref rref 0 1
xrref rref 0 0 rppd w=1e-6 l=20.4e-6 b=0 m=1
* sink with 0.2 V compliance, so that it also behaves while the supply ramps
bptat IPTAT 0 I = 8.617333e-5*(temper+273.15)*ln(8)*(-i(vref))*min(1, max(v(IPTAT), 0)/0.2)

* cells, cosine tail copies at mid QGAIN
xbias VDD 0 IPTAT nc_dac nc_cas nc_ivi nc_ivq IB_VI bias
xvi VDD 0 VIP VIN IB_VI TSA TSB TCA TCB GA GB VCN PC QC QC vi_converter
xqgain VDD 0 GA GB VCN PC TCA TCB 0 0 0 0 QG4 qgain_trim
vqg4 QG4 0 {vdd}

* loads of the unused bias outputs
vdac nc_dac 0 0.9
vcas nc_cas 0 0.9
vivi nc_ivi 0 0.9
vivq nc_ivq 0 0.9

* core emitters held as ammeters
vtsa TSA 0 1.2
vtsb TSB 0 1.2
vtca TCA 0 1.2
vtcb TCB 0 1.2

* input
vcm cm 0 1.2
vd vd 0 0
evp VIP cm vd 0 0.5
evn VIN cm vd 0 -0.5

* feedback resistor of the I/V amplifier for Gm*Rf
vrf rf 0 1
xrf rf 0 0 rppd w=1e-6 l=830e-6 b=0 m=1

.control
set num_threads=1
echo "vi_dc: operating point"
op
let iptat_ua = 1e6*@bptat[i]
let rf_ohm = 1/(-i(vrf))
let idd_ua = -i(vsup)*1e6 - iptat_ua
let tsa_ua = -i(vtsa)*1e6
let tsb_ua = -i(vtsb)*1e6
let tca_ua = -i(vtca)*1e6
let tcb_ua = -i(vtcb)*1e6
let cos_sin_pct = 100*(tca_ua + tcb_ua - tsa_ua - tsb_ua)/(tsa_ua + tsb_ua)
let ib_dac_ua = i(vdac)*1e6
let ib_cas_ua = i(vcas)*1e6
let ib_ivi_ua = i(vivi)*1e6
let ib_ivq_ua = i(vivq)*1e6
print iptat_ua rf_ohm idd_ua tsa_ua tsb_ua tca_ua tcb_ua cos_sin_pct ib_dac_ua ib_cas_ua ib_ivi_ua ib_ivq_ua
print v(xvi.s) v(GA) v(GB) v(xvi.g1p) v(xvi.g2p) v(xvi.pgm) v(xvi.ngm) v(xvi.su) v(VCN) v(xvi.ztsa) v(PC)
let vf = v(xvi.g2p) - v(xvi.g1p)
let quad_out_ua = 5e5*(abs(@n.xvi.xmq1p.nsg13_hv_pmos[ids]) + abs(@n.xvi.xmq1n.nsg13_hv_pmos[ids]) + abs(@n.xvi.xmq2p.nsg13_hv_pmos[ids]) + abs(@n.xvi.xmq2n.nsg13_hv_pmos[ids]))
print vf quad_out_ua

echo "vi_dc: DC sweep for Gm and INL (best straight line over +/-0.5 V)"
dc vd -0.5 0.5 0.01
let x = v(vd)
let mx = mean(x)
let is = (i(vtsb) - i(vtsa))/2
let my = mean(is)
let gm = mean((x-mx)*(is-my))/mean((x-mx)*(x-mx))
let fit = my + gm*(x-mx)
let inl_pct = 100*vecmax(abs(is-fit))/(gm*0.5)
let gm_us = gm*1e6
let gm_rf = gm/(-i(vrf)[0])
let isc = (i(vtcb) - i(vtca))/2
let gmc = mean((x-mx)*(isc-mean(isc)))/mean((x-mx)*(x-mx))
let fitc = mean(isc) + gmc*(x-mx)
let inl_cos_pct = 100*vecmax(abs(isc-fitc))/(gmc*0.5)
let gmc_us = gmc*1e6
let tsb_min_ua = vecmin(-i(vtsb))*1e6
let tsa_max_ua = vecmax(-i(vtsa))*1e6
let tcb_min_ua = vecmin(-i(vtcb))*1e6
let modulation = 0.5*gm_us/op1.quad_out_ua
print modulation gm_us gmc_us gm_rf inl_pct inl_cos_pct tsb_min_ua tsa_max_ua tcb_min_ua
wrdata vi_dc_sweep.txt is fit

echo "vi_dc: wide sweep"
dc vd -0.6 0.6 0.05
let isw = 1e6*(i(vtsb) - i(vtsa))/2
print isw

echo "vi_dc: start-up from a 10 us supply ramp"
tran 20n 40u
meas tran tsa_end find i(vtsa) at=40u
meas tran settle_us when i(vtsa)=0.95*tsa_end cross=last
let settle_us = settle_us*1e6
let tsa_end_ua = -tsa_end*1e6
print settle_us tsa_end_ua
rusage all
.endc
.end
