* luzquad analog core

.include luzquad_shaper.spice

.subckt luzquad_core VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4 CHOP

* bias distribution
xbias VDD VSS IPTAT ib_dac ib_cas ib_ivi ib_ivq ib_vi bias

* input reversal and output swap
xchopper VDD VSS CHOP INP INN vip vin xsp xsn xcp xcn isp isn iqp iqn chopper

* tail currents
xvi VDD VSS vip vin ib_vi tsa tsb tca tcb vi_converter

* shapers
xshaper VDD VSS RAMPP RAMPN RSPANP RSPANN ib_dac ib_cas
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ tsa tsb tca tcb xsp xsn xcp xcn cms cmc luzquad_shaper

* I/V amplifiers, loops closed here
* Inputs cross over so that OUTI follows +sin and OUTQ +cos of the ramp phase from the REF edge.
xampi VDD VSS ib_ivi isn isp OUTIP OUTIN OUTIP OUTIN cmfbi cmfbi cms iv_amp
xampq VDD VSS ib_ivq iqn iqp OUTQP OUTQN OUTQP OUTQN cmfbq cmfbq cmc iv_amp

.ends luzquad_core
