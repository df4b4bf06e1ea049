* luzquad DC fixture: luzquad_core with forced ramp points, input and chop state

.include instruments.spice
.include ../spice/luzquad_core.spice

.param ramp_common=1.2 chop_state=0 input=0

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

.include codes.spice

* chop state, through the edge rate of a logic driver
vchop chop_source 0 {chop_state*vdd}
rchop chop_source chop 1k

* ramp point as a fraction of the span, sensed at the pins
vfraction fraction 0 0
bunit unit 0 v = 2*v(fraction)
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common}

vsignal signal 0 {input}
xpickup signal inp inn pickup

xbias iptat bench 0 iptat_source

xdut vdd 0 inp inn rampp rampn rspanp rspann iptat outip outin outqp outqn
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4 chop luzquad_core

xloadi outip outin output_load
xloadq outqp outqn output_load
