* luzquad analog core

.include luzquad_shaper.spice

* Every loop of the I/V amplifiers, and the V/I's Vbe/R loop, is open at its own pair of ports here,
* so that the loop bench breaks them in the product's own netlist; luzquad_core below closes them.
.subckt luzquad_core_open VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4 CHOP
+ FBIP FBIN FBQP FBQN CMOI CMII CMOQ CMIQ CMS_OUT CMS_IN CMC_OUT CMC_IN QCO QCI

* bias distribution
xbias VDD VSS IPTAT ib_dac ib_cas ib_ivi ib_ivq ib_vi bias

* input reversal and output swap
xchopper VDD VSS CHOP INP INN vip vin xsp xsn xcp xcn isp isn iqp iqn chopper

* tail currents
xvi VDD VSS vip vin ib_vi tsa tsb tca tcb ga gb vcn pc QCO QCI vi_converter

* shapers
xshaper VDD VSS RAMPP RAMPN RSPANP RSPANN ib_dac ib_cas
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4
+ tsa tsb tca tcb ga gb vcn pc xsp xsn xcp xcn CMS_IN CMC_IN diode bot luzquad_shaper

* I/V amplifiers
* Inputs cross over so that OUTI follows +sin and OUTQ +cos of the ramp phase from the REF edge.
xampi VDD VSS ib_ivi isn isp OUTIP OUTIN FBIP FBIN CMOI CMII CMS_OUT iv_amp
xampq VDD VSS ib_ivq iqn iqp OUTQP OUTQN FBQP FBQN CMOQ CMIQ CMC_OUT iv_amp

* cascode gate offset diode
* It is the last instance because ngspice draws mismatch in netlist order, and a device placed
* earlier would redraw every sample of the amplifiers, cores and strings.
xdiode diode bot VSS cascode_diode

.ends luzquad_core_open

.subckt luzquad_core VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4 CHOP

* feedback, output and input common-mode loops and the Vbe/R loop closed
xopen VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4 CHOP
+ OUTIP OUTIN OUTQP OUTQN cmfbi cmfbi cmfbq cmfbq cms cms cmc cmc qc qc luzquad_core_open

.ends luzquad_core
