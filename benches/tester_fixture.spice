* luzquad tester fixture: luzquad_core held at the tester's forced points (ramp point, input level,
* chop state), stepped in time from its DC operating point, or running with its ramp and chop

* The tester reads each point settled. The core's codes come from sources at 0 or VDD, as the
* register's level shifters give them, and its chop state likewise; the register, its load and the
* chop logic run in the channel bench. The run starts from the operating point at full supply, with
* the input at zero and the chop state at 0, where ngspice's own search finds it; where that search
* fails, luzquad.trimmed runs the deck again from a 10 us supply ramp (supply_rise). The first stair
* starts at 100 us either way. The including deck sets the grid.

.include instruments.spice
.include ../spice/luzquad_core.spice

.param ramp_common=1.2

* ngspice's plain Newton attempt at the operating point failed in every run seen here before its
* dynamic gmin stepping found it (1365 against 1264 iterations at tt), so the search starts with the
* stepping
.options noopiter

* VDD at full supply, or ramped from zero over supply_rise
.param supply_rise=0
vdd vdd 0 pwl(0 {supply_rise > 0 ? 0 : vdd} {max(supply_rise, 1u)} {vdd})
vbench bench 0 {vdd}

.include codes.spice

* Time points every 200 ns through a supply ramp, as in the whole-channel fixture
.if (supply_rise > 0)
vrampclock rampclock 0 pulse(0 1 0 1n 1n 1n 200n {floor(supply_rise/200n + 0.5)})
rrampclock rampclock 0 1meg
.endif

* forced points, as benches/instruments.spice steps them
.param stair_points=16 stair_levels=2 stair_first=0.5 stair_step=-1 stair_start=100u stair_hold=40u stair_edge=2u
xstairs fraction level state stairs points={stair_points} levels={stair_levels} first={stair_first}
+ step={stair_step} start={stair_start} hold={stair_hold} edge={stair_edge} fall={stair_edge}

* With running=1 the ramp and the chop run as in operation instead: the ramp wraps at start + k
* period, as REF's rising edges do, and the chop state toggles at each wrap, as the control logic
* toggles it, the input a sine of the given amplitude from start.
.param running=0 frequency=10k period={1/frequency} start=10u amplitude=0

* Chop state at the core's pin, 0 or VDD, through edges of 10 ns as the level shifter gives them.
* Stepped: one edge, in the middle of the stairs' change to chop state 1 (with the stairs' own 2 us
* edge through the chopper's logic, loosened runs ended there). Running: an edge at each wrap.
.param chop_edge={stair_start + stair_points*stair_levels*stair_hold + stair_edge/2}
.if (running)
vchop chop 0 pulse(0 {vdd} {start} 10n 10n {period - 10n} {2*period})
.else
vchop chop 0 pulse(0 {vdd} {chop_edge} 10n 10n 1 2)
.endif

* Breakpoints every 2 ns for 104 ns from the stepped chop edge. The chopper's break and make come
* about 6 and 18 ns after the edge at fast_hot and take steps of about 0.03 ns, into which the
* configuration's trtol of 7 entered with steps of 0.64 ns at most. With trtol 20 a step of 2.2 ns ran
* into the make, and a tester's pass at fast_hot sample 7 and an evaluation at fast_hot sample 19
* stopped there on 'timestep too small'. A corner of this pulse every 2 ns restarts the step at
* 0.2 ns, so that it enters either event below 1 ns; with it both runs completed. The pulse's top
* and foot keep its corners apart.
vguard guard 0 pulse(0 1 {chop_edge} 2n 2n 2n 8n 13)
rguard guard 0 1meg

* ramp point as a fraction of the span, sensed at the pins
xsaw sawtooth_unit sawtooth period={period} start={running ? start : 1}
bunit unit 0 v = running ? v(sawtooth_unit) : 2*v(fraction)
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common} rise={supply_rise}

* pickup at the forced level, or running, the sine
bsignal signal 0 v = running ? amplitude*sin(2*pi*frequency*(time - start)) : v(level)
xpickup signal inp inn pickup rise={supply_rise}

xbias iptat bench 0 iptat_source

xdut vdd 0 inp inn rampp rampn rspanp rspann iptat outip outin outqp outqn
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 qgain0 qgain1 qgain2 qgain3 qgain4 chop luzquad_core

xloadi outip outin output_load
xloadq outqp outqn output_load
