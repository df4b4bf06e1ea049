* luzquad DC fixture: luzquad_core started from a supply ramp, then held at forced ramp points,
* input levels and chop states

.include instruments.spice
.include ../spice/luzquad_core.spice

.param ramp_common=1.2

* supply ramp of 20 us, so the run starts up as the chip does
vdd vdd 0 pwl(0 0 20u {vdd})
vbench bench 0 {vdd}

.include codes.spice

* chop state, through the edge rate of a logic driver
bchop chop_source 0 v = {vdd}*v(state)
rchop chop_source chop 1k

* ramp point as a fraction of the span, sensed at the pins
bunit unit 0 v = 2*v(fraction)
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common}

xpickup signal inp inn pickup

xbias iptat bench 0 iptat_source

xdut vdd 0 inp inn rampp rampn rspanp rspann iptat outip outin outqp outqn
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 qgain0 qgain1 qgain2 qgain3 qgain4 chop luzquad_core

xloadi outip outin output_load
xloadq outqp outqn output_load
