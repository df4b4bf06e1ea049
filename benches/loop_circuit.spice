* luzquad loops: the whole core with its loops open, each closed by a breaker, for benches/loop.spice
* and benches/loop_start.spice; the including deck sets supply_rise
.include instruments.spice
.include ../spice/luzquad_core.spice

.param ramp_common=1.2

* The DC value serves the AC runs; the ramp serves the start-up that finds their operating point.
vdd vdd 0 dc {vdd} pwl(0 0 {max(supply_rise, 1u)} {vdd})
vbench bench 0 {vdd}

.include codes.spice
vchop chop 0 0

* ramp at the wrap unless the including deck sets ramp_unit, pickup at zero
.param ramp_unit=-1
vunit unit 0 {ramp_unit}
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common} rise={supply_rise}
* an AC value for the noise bench's input, zero unless that deck sets it
.param signal_ac=0
vsignal signal 0 dc 0 ac {signal_ac}
xpickup signal inp inn pickup rise={supply_rise}
xiptat iptat bench 0 iptat_source

* the product's core with its loops open, each closed here through a breaker
xdut vdd 0 inp inn rampp rampn rspanp rspann iptat outip outin outqp outqn
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 qgain0 qgain1 qgain2 qgain3 qgain4 chop
+ fbip fbin fbqp fbqn cmoi cmii cmoq cmiq cms_out cms_in cmc_out cmc_in qco qci luzquad_core_open

* Breakers, one for each wire of a loop: a series voltage source from the return node to the
* forward node and a shunt current source into the forward node, both zero at DC, so the loops are
* closed here and the DC circuit is the product's. benches/loop.spice injects through one loop's
* breakers at a time. Loops: 1 and 2 differential (I, Q), 3 and 4 output common mode, 5 and 6 input
* common mode, 7 the V/I's Vbe/R bias loop.
vbreak1 fbip outip dc 0 ac 0
ibreak1 0 fbip dc 0 ac 0
vbreak2 fbin outin dc 0 ac 0
ibreak2 0 fbin dc 0 ac 0
vbreak3 fbqp outqp dc 0 ac 0
ibreak3 0 fbqp dc 0 ac 0
vbreak4 fbqn outqn dc 0 ac 0
ibreak4 0 fbqn dc 0 ac 0
vbreak5 cmii cmoi dc 0 ac 0
ibreak5 0 cmii dc 0 ac 0
vbreak6 cmiq cmoq dc 0 ac 0
ibreak6 0 cmiq dc 0 ac 0
vbreak7 cms_in cms_out dc 0 ac 0
ibreak7 0 cms_in dc 0 ac 0
vbreak8 cmc_in cmc_out dc 0 ac 0
ibreak8 0 cmc_in dc 0 ac 0
vbreak9 qci qco dc 0 ac 0
ibreak9 0 qci dc 0 ac 0

xloadi outip outin output_load
xloadq outqp outqn output_load
