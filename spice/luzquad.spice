* luzquad channel with control logic

.include luzquad_core.spice

.subckt luzquad VDD VSS VDDD INP INN RAMPP RAMPN RSPANP RSPANN IPTAT REF RSTN CHOPO
+ OUTIP OUTIN OUTQP OUTQN INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4

* logic inputs
* One threshold: an input between two thresholds reads X, and 0-X-1 counts as two rising edges.
ainputs [RSTN REF] [rstn_d ref_d] luzquad_inputs
.model luzquad_inputs adc_bridge(in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=50p fall_delay=50p)

* control logic in Icarus
acontrol [rstn_d ref_d] [chop_d chopo_d] luzquad_control
.model luzquad_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/luzquad_ctrl.vvp"] delay=200p

* logic outputs through the kit's buffers
aoutputs [chop_d chopo_d] [chop_l chopo_l] luzquad_outputs
.model luzquad_outputs dac_bridge(out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=100p t_fall=100p)
xbufchop chop_b chop_l VDDD VSS sg13g2_buf_1
xbufchopo CHOPO chopo_l VDDD VSS sg13g2_buf_1

* chop to the analog supply
xshift VDD VSS VDDD chop_b chop chop_n level_shift

xcore VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4 chop luzquad_core

.ends luzquad
