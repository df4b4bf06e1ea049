luzquad model: in-phase output at the transistor run's input, 1 kHz

.include code_pins.spice

* The input is the tone fitted at the transistor run's pins, and the ramp, REF and chop follow
* that run's timing, so both records are read over the same window.
.param frequency=1k period={1/frequency} start=20u settle=20u span=1.32 ramp_common=1.2 input_common=1.2
.param amplitude=0.5 phase=0
.csparam stop={start + settle + 2*period}
.csparam step_ceiling=1u

vdd vdd 0 {vdd}

* ramp at the span, wrapping with REF at start + k period; chop toggles at every wrap
vunit unit 0 pulse(-1 1 {start} {period-12n} 10n 1n {period})
brampp rampp 0 v = {ramp_common} + v(unit)*{span}/4
brampn rampn 0 v = {ramp_common} - v(unit)*{span}/4
vchop chop 0 pulse(0 {vdd} {start} 2n 2n {period-2n} {2*period})

* input at the pins
binput input 0 v = amplitude*sin(2*pi*frequency*(time - start) + pi/180*phase)
binp inp 0 v = {input_common} + v(input)/2
binn inn 0 v = {input_common} - v(input)/2

nmodel vdd 0 inp inn rampp rampn chop outip outin outqp outqn
+ index4 index3 index2 index1 index0 phase5 phase4 phase3 phase2 phase1 phase0
+ quad4 quad3 quad2 quad1 quad0 qgain4 qgain3 qgain2 qgain1 qgain0 luzquad_fit

* output loads, 10 pF per side and 200 kohm across
cloadip outip 0 10p
cloadin outin 0 10p
rloadi outip outin 200k
cloadqp outqp 0 10p
cloadqn outqn 0 10p
rloadq outqp outqn 200k

.control
pre_osdi $ROOT/build/model/luzquad.osdi
set wr_singlescale
set wr_vecnames
save time v(outip) v(outin) v(outqp) v(outqn) v(inp) v(inn)
tran 50n $&stop 0 $&step_ceiling
wrdata agreement_model.dat v(outip,outin) v(outqp,outqn) v(inp,inn)
rusage all
.endc
.end
