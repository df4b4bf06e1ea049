luzquad model: cascodes, output swap and I/V amplifiers, DC transimpedance, offset and pole

.include ../instruments.spice

.param ramp_common=1.2 input_common=1.2 emitter=1.0 tap_sine=1.65 tap_cosine=1.65 collector=20u

* supplies and PTAT bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
xptat iptat bench 0 iptat_source
xbias vdd 0 iptat ib_dac ib_cas ib_ivi ib_ivq ib_vi bias

* loads of the bias outputs for the DAC and the V/I
vdac ib_dac 0 0.9
vvi ib_vi 0 0.9

* ramp pins at the common mode through the ramp source's 50 ohm
vramp rampc 0 {ramp_common}
rrampp rampc rampp 50
rrampn rampc rampn 50

* core emitters and middle taps at their levels in the shaper section
vtsa tsa 0 {emitter}
vtsb tsb 0 {emitter}
vtca tca 0 {emitter}
vtcb tcb 0 {emitter}
vsmid smid 0 {tap_sine}
vcmid cmid 0 {tap_cosine}

* collector sums of the cores: common mode, and a difference of one ampere per volt of delta
vdelta delta 0 dc 0 ac 1
bsp sp 0 i = {collector} + v(delta)/2
bsn sn 0 i = {collector} - v(delta)/2
bcp cp 0 i = {collector} + v(delta)/2
bcn cn 0 i = {collector} - v(delta)/2

xcas vdd 0 rampp rampn ib_cas sp sn cp cn xsp xsn xcp xcn cms cmc tsa tsb tca tcb smid cmid diode bot shaper_cascode
xdiode diode bot 0 cascode_diode

* chopper with its input pins at the common mode and the chop state held
vinp inp 0 {input_common}
vinn inn 0 {input_common}
vchop chop 0 0
xchop vdd 0 chop inp inn vip vin xsp xsn xcp xcn isp isn iqp iqn chopper

* I/V amplifiers with their loads, inputs crossed as in the channel
xampi vdd 0 ib_ivi isn isp outip outin outip outin cmfbi cmfbi cms iv_amp
xampq vdd 0 ib_ivq iqn iqp outqp outqn outqp outqn cmfbq cmfbq cmc iv_amp
xloadi outip outin output_load
xloadq outqp outqn output_load

.control
set wr_singlescale
set wr_vecnames
option numdgt=8

* transfer and pole with chop low
op
let high = v(vdd)
set high = "$&high"
dc vdelta -10u 10u 2.5u
wrdata iv_low.dat v(delta) v(outip,outin) v(outqp,outqn) v(sp) v(sn) v(cp) v(cn)
ac dec 10 1k 1meg
let gain_i_real = real(v(outip,outin))
let gain_i_imag = imag(v(outip,outin))
wrdata iv_ac.dat gain_i_real gain_i_imag

* transfer with chop high
alter vchop dc = $high
dc vdelta -10u 10u 2.5u
wrdata iv_high.dat v(delta) v(outip,outin) v(outqp,outqn) v(sp) v(sn) v(cp) v(cn)
rusage all
.endc
.end
