luzquad shaper: sine and cosine output currents over a 1 kHz and a 10 kHz ramp

.include instruments.spice
.include ../spice/luzquad_shaper.spice

.param frequency=1k period={1/frequency} start=20u ramp_common=1.2

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

.include codes.spice

* bias and tails at full-scale DC input
xiptat iptat bench 0 iptat_source
xbias vdd 0 iptat ib_dac ib_cas ib_ivi ib_ivq ib_vi bias
vplus vip 0 1.45
vminus vin 0 0.95
xvi vdd 0 vip vin ib_vi tsa tsb tca tcb ga gb vcn pc qc qc vi_converter

* ramp with a 10 ns flyback, span read from the replica
xsaw unit sawtooth period={period} start={start}
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common}

xdut vdd 0 rampp rampn rspanp rspann ib_dac ib_cas
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 qgain0 qgain1 qgain2 qgain3 qgain4
+ tsa tsb tca tcb ga gb vcn pc xsp xsn xcp xcn cms cmc diode bot luzquad_shaper
xdiode diode bot 0 cascode_diode

* virtual grounds where the I/V amplifiers hold them, as ammeters
vxsp xsp 0 {vdd-0.6}
vxsn xsn 0 {vdd-0.6}
vxcp xcp 0 {vdd-0.6}
vxcn xcn 0 {vdd-0.6}
vcms cms 0 {vdd-1.03}
vcmc cmc 0 {vdd-1.03}

.control
set wr_singlescale
set wr_vecnames
save time i(vxsp) i(vxsn) i(vxcp) i(vxcn)
tran 20n 2020u 0 1u
let sine = i(vxsn)-i(vxsp)
let cosine = i(vxcn)-i(vxcp)
wrdata shaper_1k.dat sine cosine
alterparam frequency=10k
reset
tran 2n 220u 0 200n
let sine = i(vxsn)-i(vxsp)
let cosine = i(vxcn)-i(vxcp)
wrdata shaper_10k.dat sine cosine
rusage all
.endc
.end
