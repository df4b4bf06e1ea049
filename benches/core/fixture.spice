* Shaper core fixture

* Defaults for a run by hand; a bench sets its own
.param frequency=1k period={1/frequency} start=20u span_scale=1
* rout 100 Mohm as a cascoded source; collectors at 2.2 V keep every Vce within 0.4 to 1.5 V
* (0.77 to 1.45 V over the three corners)
.param i0=20u is=12u collector=2.2 ramp_common=1.2 rout=100meg
* tap 1.94 x IPTAT as the index DAC's mid code; Iq k (r_t + Rs) = 2.5 EB with 3-unit strings tapped 2 units from the pin
.param tap_ratio=1.94 iq_ratio={1.6*tap_ratio} span_ratio={2*tap_ratio}

vdd vdd 0 {vdd}

* PTAT reference, VT ln 8 over a kit rppd, so EB = Itap R tracks as on chip; v(iptat) reads it in uA
* sense unit 2u by 41.35u gives 10 uA at 27 C
vsense sense 0 1
xrsense sense 0 0 rppd w=2e-6 l=41.35e-6 m=1 b=0
biptat 0 iptat i = 8.617333e-5*(temper+273.15)*2.0794415*(-i(vsense))
riptat iptat 0 1meg

* Tap sources from VDD, each with its output resistance
bst1 vdd st1 i = {tap_ratio}*v(iptat)*1e-6
bst2 vdd st2 i = {tap_ratio}*v(iptat)*1e-6
bst3 vdd st3 i = {tap_ratio}*v(iptat)*1e-6
bst4 vdd st4 i = {tap_ratio}*v(iptat)*1e-6
bct1 vdd ct1 i = {tap_ratio}*v(iptat)*1e-6
bct2 vdd ct2 i = {tap_ratio}*v(iptat)*1e-6
bct3 vdd ct3 i = {tap_ratio}*v(iptat)*1e-6
bct4 vdd ct4 i = {tap_ratio}*v(iptat)*1e-6
rst1 vdd st1 {rout}
rst2 vdd st2 {rout}
rst3 vdd st3 {rout}
rst4 vdd st4 {rout}
rct1 vdd ct1 {rout}
rct2 vdd ct2 {rout}
rct3 vdd ct3 {rout}
rct4 vdd ct4 {rout}

* Tails at full-scale input, I0 + Is on core A and I0 - Is on core B
itsa tsa 0 {i0+is}
itsb tsb 0 {i0-is}
itca tca 0 {i0+is}
itcb tcb 0 {i0-is}
rtsa tsa 0 {rout}
rtsb tsb 0 {rout}
rtca tca 0 {rout}
rtcb tcb 0 {rout}

* Ladder end strings, three of the ladder's units each, so their contact share matches; Iq enters
* the cosine's near string two units from RAMPP
xrsn0 snear sn1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrsn1 sn1 sn2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrsn2 sn2 rampp 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrsf0 sfar sf1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrsf1 sf1 sf2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrsf2 sf2 rampn 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrcn0 cnear cn1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrcn1 cn1 cn2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrcn2 cn2 rampp 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrcf0 cfar cf1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrcf1 cf1 cf2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrcf2 cf2 rampn 0 rppd w=2e-6 l=15.21e-6 m=1 b=0

* Iq and its return, as on chip, so the cosine turns by 90 degrees without a second ramp
biq vdd cn1 i = {iq_ratio}*v(iptat)*1e-6
riq vdd cn1 {rout}
biqret cfar 0 i = {iq_ratio}*v(iptat)*1e-6
riqret cfar 0 {rout}

* Span replica: strings and ladder of the same units, fed with two tap currents, on a six-unit foot
bspan vdd rspanp i = {span_ratio}*v(iptat)*1e-6
rspan vdd rspanp {rout}
xrpn0 rspanp rp1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpn1 rp1 rp2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpn2 rp2 lp0 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl0 lp0 lp1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl1 lp1 lp2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl2 lp2 lp3 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl3 lp3 lp4 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl4 lp4 lp5 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl5 lp5 lp6 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl6 lp6 lp7 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl7 lp7 lp8 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl8 lp8 lp9 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpl9 lp9 lp10 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpf0 lp10 rf1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpf1 rf1 rf2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpf2 rf2 rspann 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpb0 rspann rb1 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpb1 rb1 rb2 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpb2 rb2 rb3 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpb3 rb3 rb4 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpb4 rb4 rb5 0 rppd w=2e-6 l=15.21e-6 m=1 b=0
xrpb5 rb5 0 0 rppd w=2e-6 l=15.21e-6 m=1 b=0

* Ramp: unit sawtooth with a 10 ns flyback, span from the replica times the trim factor
vunit unit 0 pulse(-1 1 {start} {period-12n} 10n 1n {period})
espan span 0 rspanp rspann {span_scale}
xramp unit span 0 rampp rampn ramp_source common={ramp_common}

* Collectors held where the cascodes keep them, as ammeters
vsp sp 0 {collector}
vsn sn 0 {collector}
vcp cp 0 {collector}
vcn cn 0 {collector}

xcore 0 snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 tsa tsb tca tcb sp sn cp cn shaper_core
