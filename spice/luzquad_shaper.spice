* luzquad shaper section

.subckt luzquad_shaper VDD VSS RAMPP RAMPN RSPANP RSPANN IB_DAC IB_CAS
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4
+ TSA TSB TCA TCB GA GB VCN PC XSP XSN XCP XCN CMS CMC DIODE BOT

* tap, offset and span currents
xdac VDD VSS IB_DAC INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 st1 st2 st3 st4 ct1 ct2 ct3 ct4
+ iq cfar ip ipmid snear sfar ispan index_dac

* ladder end strings, quadrature and phase taps
xstring VDD VSS RAMPP RAMPN snear sfar cnear cfar iq ip ipmid QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 quad_string

* cosine tail copies with the Q gain trim
xqgain VDD VSS GA GB VCN PC TCA TCB QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4 qgain_trim

* sine and cosine cores
xcore VSS snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 TSA TSB TCA TCB sp sn cp cn shaper_core

* span replica
xspan VDD VSS ispan RSPANP RSPANN span_ref

* collector cascodes, common-mode sources and tail clamps
xcascode VDD VSS RAMPP RAMPN IB_CAS sp sn cp cn XSP XSN XCP XCN CMS CMC TSA TSB TCA TCB st2 ct2 DIODE BOT shaper_cascode

.ends luzquad_shaper
