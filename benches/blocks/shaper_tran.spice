* shaper core ramp transient
.param i0=20u is=12u itap=19.4u eb=77.6m ladder=1.62

* supply
vdd vdd 0 {vdd}

* ladder ends, 1 kHz sawtooth of 10 EB with a 10 ns flyback
vramp ramp 0 pulse(-0.5 0.5 0 {1m-10n} 10n 0 1m)
esnear snear 0 vol = '{ladder} + 5*{eb}*v(ramp)'
esfar sfar 0 vol = '{ladder} - 5*{eb}*v(ramp)'
ecnear cnear 0 vol = '{ladder} + 5*{eb}*v(ramp) + 1.25*{eb}'
ecfar cfar 0 vol = '{ladder} - 5*{eb}*v(ramp) - 1.25*{eb}'

* tap currents
ist1 vdd st1 {itap}
ist2 vdd st2 {itap}
ist3 vdd st3 {itap}
ist4 vdd st4 {itap}
ict1 vdd ct1 {itap}
ict2 vdd ct2 {itap}
ict3 vdd ct3 {itap}
ict4 vdd ct4 {itap}

* tails
itsa tsa 0 {i0+is}
itsb tsb 0 {i0-is}
itca tca 0 {i0+is}
itcb tcb 0 {i0-is}

* collector ammeters
vsp sp 0 2.0
vsn sn 0 2.0
vcp cp 0 2.0
vcn cn 0 2.0

xcore 0 snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 tsa tsb tca tcb sp sn cp cn shaper_core

.control
set num_threads=1
save v(ramp) i(vsp) i(vsn) i(vcp) i(vcn)
tran 1u 1m
let sine = i(vsn) - i(vsp)
let cosine = i(vcn) - i(vcp)
meas tran sine_mean avg sine from=0 to=1m
meas tran cosine_rms rms cosine from=0 to=1m
let sine_mean_ua = 1e6*sine_mean
let cosine_rms_ua = 1e6*cosine_rms
echo "sin_mean_ua = $&sine_mean_ua"
echo "cos_rms_ua = $&cosine_rms_ua"
rusage time
rusage all
.endc
.end
