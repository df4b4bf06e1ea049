* luzquad channel with control logic

.include luzquad_core.spice

.subckt luzquad VDD VSS VDDD INP INN RAMPP RAMPN RSPANP RSPANN IPTAT REF RSTN CHOPO
+ OUTIP OUTIN OUTQP OUTQN INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4

* logic inputs
* One threshold: an input between two thresholds reads X, and 0-X-1 counts as two rising edges.
* The trim port is not brought out yet, so its inputs are held low at VSS.
ainputs [RSTN REF VSS VSS VSS] [rstn_d ref_d trim_sck_d trim_sdi_d trim_ld_d] luzquad_inputs
.model luzquad_inputs adc_bridge(in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=50p fall_delay=50p)

* control logic in Icarus
* Every port is connected, because d_cosim warns of a count mismatch and a warning voids a run.
* The codes stay on the digital side until they are wired into the channel.
acontrol [rstn_d ref_d trim_sck_d trim_sdi_d trim_ld_d]
+ [chop_d chopo_d trim_sdo_d index4_d index3_d index2_d index1_d index0_d
+ phase5_d phase4_d phase3_d phase2_d phase1_d phase0_d quad4_d quad3_d quad2_d quad1_d quad0_d
+ qgain4_d qgain3_d qgain2_d qgain1_d qgain0_d] luzquad_control
* The output delay must outlast the analog step that follows a REF edge. With a shorter one, d_cosim
* cuts that step back behind the time Icarus has already reached, and the shim stops on 'time reversal'.
.model luzquad_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/luzquad_ctrl.vvp"] delay=2n

* logic outputs through the kit's buffers
* Bridge edges of 1 ns: at 100 ps the level shifter's latch stopped on 'timestep too small' at the
* first chop edge of a tt run, which the buffers' own edges then sharpen anyway.
aoutputs [chop_d chopo_d] [chop_l chopo_l] luzquad_outputs
.model luzquad_outputs dac_bridge(out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=1n t_fall=1n)
xbufchop chop_b chop_l VDDD VSS sg13g2_buf_1
xbufchopo CHOPO chopo_l VDDD VSS sg13g2_buf_1

* chop to the analog supply
xshift VDD VSS VDDD chop_b chop chop_n level_shift

xcore VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ INDEX0 INDEX1 INDEX2 INDEX3 INDEX4 QUAD0 QUAD1 QUAD2 QUAD3 QUAD4
+ PHASE0 PHASE1 PHASE2 PHASE3 PHASE4 PHASE5 QGAIN0 QGAIN1 QGAIN2 QGAIN3 QGAIN4 chop luzquad_core

.ends luzquad
