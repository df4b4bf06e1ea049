* luzquad whole-channel fixture

.include instruments.spice
.include ../spice/luzquad.spice

.param frequency=10k period={1/frequency} start=10u ramp_common=1.2
.param full_scale=0.5 amplitude=0.5 phase_first=0 phase_second=120 switch=1
* start every run from a supply ramp, as the chip does
* Gmin and source stepping stall at slow_cold on the way to a DC point at full supply.
.param supply_start=0 supply_rise=10u supply_points={floor(supply_rise/200n + 0.5)}

* supplies
vdd vdd 0 pwl(0 {supply_start*vdd} {supply_rise} {vdd})
* The logic supply is up within 1 us, ahead of VDD, as the datasheet asks. Ramped with VDD, the
* level shifters read every code bit and the chop as 1 until VDDD passed their thresholds, and the
* flip of all of them at once stopped tester passes near 4.9 us on 'timestep too small'.
.param logic_rise=1u
vddd vddd 0 pwl(0 {supply_start*vdd_core} {logic_rise} {vdd_core})
vbench bench 0 {vdd}

* Time points every 200 ns through the supply ramp. With only the 200 ns step limit, the cores'
* start-up stopped on 'timestep too small' in 2 of 20 mismatch samples at tt.
* A deck that sets clock_spacing gets a trapezoid instead, with its corners that far apart and no
* 1 ns steps. The default line is kept as it was, because a pulse whose times come from parameters
* moves the time points of every fixture bench.
.param clock_spacing=0
.if (clock_spacing == 0)
vrampclock rampclock 0 pulse(0 1 0 1n 1n 1n 200n {supply_points})
.else
vrampclock rampclock 0 pulse(0 1 0 {clock_spacing} {clock_spacing} {clock_spacing} {4*clock_spacing}
+ {floor(supply_rise/(4*clock_spacing) + 0.5)})
.endif
rrampclock rampclock 0 1meg

.include register.spice

* reset pulse, reference and ramp, both wrapping at start + k period
vreset rstn_source 0 pwl(0 {vdd_core} 1u {vdd_core} 1.002u 0 4u 0 4.002u {vdd_core})
rreset rstn_source rstn 50
* Both clocks start after the run in tester mode, because their edges would cut the time step.
vref ref_clock 0 pulse(0 {vdd_core} {tester ? 1 : start} 2n 2n {period/2-2n} {period})
xsaw sawtooth_unit sawtooth period={period} start={tester ? 1 : start}

* tester mode: forced DC ramp points and input levels, one REF edge to change the chop state
.param tester=0 stair_points=16 stair_levels=2 stair_first=0.5 stair_step=-1 stair_start=100u stair_hold=100u stair_edge=10u
xstairs fraction level state stairs points={stair_points} levels={stair_levels} first={stair_first}
+ step={stair_step} start={stair_start} hold={stair_hold} edge={stair_edge}
* the REF edge in tester mode sits in the middle of the change of chop state, with 2 ns edges
.param tester_edge={stair_start + stair_points*stair_levels*stair_hold + stair_edge/2}
vref_tester ref_tester 0 pwl(0 0 {tester_edge} 0 {tester_edge + 2n} {vdd_core})
bref ref_source 0 v = tester ? v(ref_tester) : v(ref_clock)
rref ref_source ref 50
bunit unit 0 v = tester ? 2*v(fraction) : v(sawtooth_unit)
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common} rise={supply_rise}

* pickup, phase counted from the reference edge; it steps from the first to the second phase at switch
bsignal signal 0 v = tester ? v(level) : amplitude*sin(2*pi*frequency*(time-start) + pi/180*(time < switch ? phase_first : phase_second))
xpickup signal inp inn pickup rise={supply_rise}

xbias iptat bench 0 iptat_source

xdut vdd 0 vddd inp inn rampp rampn rspanp rspann iptat ref rstn chopo
+ outip outin outqp outqn trim_sck trim_sdi trim_ld trim_sdo luzquad

xloadi outip outin output_load
xloadq outqp outqn output_load
rchopo chopo 0 1meg
