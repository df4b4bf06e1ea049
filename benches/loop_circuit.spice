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
+ fbip fbin fbqp fbqn cmoi cmii cmoq cmiq cms_out cms_in cmc_out cmc_in luzquad_core_open

* breakers: a short, or at AC a 1 GH series choke and a 1 F injection; all closed here, and
* benches/loop.spice opens one loop at a time with alter, which leaves the DC circuit as it is
* loops: 1 and 2 differential (I, Q), 3 and 4 output common mode, 5 and 6 input common mode
lbreak1 outip fbip 1e-9
cbreak1 fbip injp 1e-15
lbreak2 outin fbin 1e-9
cbreak2 fbin injn 1e-15
lbreak3 outqp fbqp 1e-9
cbreak3 fbqp injp 1e-15
lbreak4 outqn fbqn 1e-9
cbreak4 fbqn injn 1e-15
lbreak5 cmoi cmii 1e-9
cbreak5 cmii injc 1e-15
lbreak6 cmoq cmiq 1e-9
cbreak6 cmiq injc 1e-15
lbreak7 cms_out cms_in 1e-9
cbreak7 cms_in injc 1e-15
lbreak8 cmc_out cmc_in 1e-9
cbreak8 cmc_in injc 1e-15
vinjectp injp 0 dc 0 ac 0.5
vinjectn injn 0 dc 0 ac -0.5
vinjectc injc 0 dc 0 ac 1

xloadi outip outin output_load
xloadq outqp outqn output_load
