luzquad model: vector magnitude over input level and phase

.include code_pins.spice

* Each run holds one level and phase for one settling cycle and two measured ones, one of each
* chop state. The level steps through its ten values at every phase in turn. A run changes a
* quarter cycle after its first wrap, so that no measured window ends on a change.
.param frequency=1k period={1/frequency} start=20u span=1.32 ramp_common=1.2 input_common=1.2
.param levels=10 phases=12 full_scale=0.5 cycles=3
.csparam stop={start + levels*phases*cycles*period}
.csparam step_ceiling=10u

vdd vdd 0 {vdd}

* ramp at the span, wrapping with REF at start + k period; chop toggles at every wrap
vunit unit 0 pulse(-1 1 {start} {period-12n} 10n 1n {period})
brampp rampp 0 v = {ramp_common} + v(unit)*{span}/4
brampn rampn 0 v = {ramp_common} - v(unit)*{span}/4
vchop chop 0 pulse(0 {vdd} {start} 2n 2n {period-2n} {2*period})

* input at the pins, phase counted from the wrap
.func run() {max(floor((time - start - period/4)/(cycles*period)), 0)}
binput input 0 v = full_scale*(1 + run() - levels*floor(run()/levels))/levels
+ * sin(2*pi*frequency*(time - start) + pi/180*30*floor(run()/levels))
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
save time v(outip) v(outin) v(outqp) v(outqn) v(input)
tran 1u $&stop 0 $&step_ceiling
wrdata magnitude.dat v(outip,outin) v(outqp,outqn) v(input)
rusage all
.endc
.end
