* luzquad whole-channel fixture

.include instruments.spice
.include ../spice/luzquad.spice

.param frequency=10k period={1/frequency} start=10u ramp_common=1.2
.param full_scale=0.5 amplitude=0.5 phase_first=0 phase_second=120 switch=1
* start every run from a supply ramp, as the chip does
* Gmin and source stepping stall at slow_cold on the way to a DC point at full supply.
.param supply_start=0 supply_rise=10u

* supplies
vdd vdd 0 pwl(0 {supply_start*vdd} {supply_rise} {vdd})
vddd vddd 0 pwl(0 {supply_start*vdd_core} {supply_rise} {vdd_core})
vbench bench 0 {vdd}

* Time points every 200 ns through the supply ramp. With only the 200 ns step limit, the cores'
* start-up stopped on 'timestep too small' in 2 of 20 mismatch samples at tt.
vrampclock rampclock 0 pulse(0 1 0 1n 1n 1n 200n {floor(supply_rise/200n + 0.5)})
rrampclock rampclock 0 1meg

.include codes.spice

* reset pulse, reference and ramp, both wrapping at start + k period
vreset rstn_source 0 pwl(0 {vdd_core} 1u {vdd_core} 1.002u 0 4u 0 4.002u {vdd_core})
rreset rstn_source rstn 50
vref ref_source 0 pulse(0 {vdd_core} {start} 2n 2n {period/2-2n} {period})
rref ref_source ref 50
xsaw unit sawtooth period={period} start={start}
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common}

* pickup, phase counted from the reference edge; it steps from the first to the second phase at switch
bsignal signal 0 v = amplitude*sin(2*pi*frequency*(time-start) + pi/180*(time < switch ? phase_first : phase_second))
xpickup signal inp inn pickup

xbias iptat bench 0 iptat_source

xdut vdd 0 vddd inp inn rampp rampn rspanp rspann iptat ref rstn chopo
+ outip outin outqp outqn index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4 luzquad

xloadi outip outin output_load
xloadq outqp outqn output_load
rchopo chopo 0 1meg
