* luzquad shaper section

.subckt luzquad_shaper VDD VSS RAMPP RAMPN RSPANP RSPANN IB_DAC IB_CAS
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ TSA TSB TCA TCB XSP XSN XCP XCN CMS CMC

* tap, quadrature and span currents
xdac VDD VSS IB_DAC INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 st1 st2 st3 st4 ct1 ct2 ct3 ct4 iq cfar ispan index_dac

* ladder end strings and quadrature tap
xstring VDD VSS RAMPP RAMPN snear sfar cnear cfar iq QUAD0 QUAD1 QUAD2 QUAD3 QUAD4 quad_string

* sine and cosine cores
xcore VSS snear sfar cnear cfar st1 st2 st3 st4 ct1 ct2 ct3 ct4 TSA TSB TCA TCB sp sn cp cn shaper_core

* span replica
xspan VDD VSS ispan RSPANP RSPANN span_ref

* collector cascodes, common-mode sources and tail clamps
xcascode VDD VSS RAMPP RAMPN IB_CAS sp sn cp cn XSP XSN XCP XCN CMS CMC TSA TSB TCA TCB st2 ct2 shaper_cascode

.ends luzquad_shaper
