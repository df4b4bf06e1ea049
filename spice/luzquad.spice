* luzquad channel with control logic

.include luzquad_core.spice

.subckt luzquad VDD VSS VDDD INP INN RAMPP RAMPN RSPANP RSPANN IPTAT REF RSTN CHOPO
+ OUTIP OUTIN OUTQP OUTQN TRIM_SCK TRIM_SDI TRIM_LD TRIM_SDO

* logic inputs
* One threshold: an input between two thresholds reads X, and 0-X-1 counts as two rising edges.
ainputs [RSTN REF TRIM_SCK TRIM_SDI TRIM_LD] [rstn_d ref_d sck_d sdi_d ld_d] luzquad_inputs
.model luzquad_inputs adc_bridge(in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=50p fall_delay=50p)

* control logic in Icarus
acontrol [rstn_d ref_d sck_d sdi_d ld_d] [chop_d chopo_d sdo_d
+ index4_d index3_d index2_d index1_d index0_d phase5_d phase4_d phase3_d phase2_d phase1_d
+ phase0_d quad4_d quad3_d quad2_d quad1_d quad0_d qgain4_d qgain3_d qgain2_d qgain1_d qgain0_d]
+ luzquad_control
* The output delay must outlast the analog step that follows a REF edge. With a shorter one, d_cosim
* cuts that step back behind the time Icarus has already reached, and the shim stops on 'time reversal'.
.model luzquad_control d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/luzquad_ctrl.vvp"] delay=2n

* logic outputs through the kit's buffers
* Bridge edges of 1 ns: at 100 ps the level shifter's latch stopped on 'timestep too small' at the
* first chop edge of a tt run, which the buffers' own edges then sharpen anyway.
aoutputs [chop_d chopo_d sdo_d
+ index4_d index3_d index2_d index1_d index0_d phase5_d phase4_d phase3_d phase2_d phase1_d
+ phase0_d quad4_d quad3_d quad2_d quad1_d quad0_d qgain4_d qgain3_d qgain2_d qgain1_d qgain0_d]
+ [chop_l chopo_l sdo_l
+ index4_l index3_l index2_l index1_l index0_l phase5_l phase4_l phase3_l phase2_l phase1_l
+ phase0_l quad4_l quad3_l quad2_l quad1_l quad0_l qgain4_l qgain3_l qgain2_l qgain1_l qgain0_l]
+ luzquad_outputs
.model luzquad_outputs dac_bridge(out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=1n t_fall=1n)

* The core comes first because ngspice draws mismatch in netlist order: a device placed earlier
* would redraw every sample of the core, and with the core first a mismatch sample of the whole
* chip holds the same core as that sample of the tester's fixture, which holds the core alone.
xcore VDD VSS INP INN RAMPP RAMPN RSPANP RSPANN IPTAT OUTIP OUTIN OUTQP OUTQN
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4
+ phase0 phase1 phase2 phase3 phase4 phase5 qgain0 qgain1 qgain2 qgain3 qgain4 chop luzquad_core

* chop to the analog supply
xbufchop chop_b chop_l VDDD VSS sg13g2_buf_1
xbufchopo CHOPO chopo_l VDDD VSS sg13g2_buf_1
xshift VDD VSS VDDD chop_b chop chop_n level_shift

* trim codes to the analog supply
xbufsdo TRIM_SDO sdo_l VDDD VSS sg13g2_buf_1
xbufindex4 index4_b index4_l VDDD VSS sg13g2_buf_1
xbufindex3 index3_b index3_l VDDD VSS sg13g2_buf_1
xbufindex2 index2_b index2_l VDDD VSS sg13g2_buf_1
xbufindex1 index1_b index1_l VDDD VSS sg13g2_buf_1
xbufindex0 index0_b index0_l VDDD VSS sg13g2_buf_1
xbufphase5 phase5_b phase5_l VDDD VSS sg13g2_buf_1
xbufphase4 phase4_b phase4_l VDDD VSS sg13g2_buf_1
xbufphase3 phase3_b phase3_l VDDD VSS sg13g2_buf_1
xbufphase2 phase2_b phase2_l VDDD VSS sg13g2_buf_1
xbufphase1 phase1_b phase1_l VDDD VSS sg13g2_buf_1
xbufphase0 phase0_b phase0_l VDDD VSS sg13g2_buf_1
xbufquad4 quad4_b quad4_l VDDD VSS sg13g2_buf_1
xbufquad3 quad3_b quad3_l VDDD VSS sg13g2_buf_1
xbufquad2 quad2_b quad2_l VDDD VSS sg13g2_buf_1
xbufquad1 quad1_b quad1_l VDDD VSS sg13g2_buf_1
xbufquad0 quad0_b quad0_l VDDD VSS sg13g2_buf_1
xbufqgain4 qgain4_b qgain4_l VDDD VSS sg13g2_buf_1
xbufqgain3 qgain3_b qgain3_l VDDD VSS sg13g2_buf_1
xbufqgain2 qgain2_b qgain2_l VDDD VSS sg13g2_buf_1
xbufqgain1 qgain1_b qgain1_l VDDD VSS sg13g2_buf_1
xbufqgain0 qgain0_b qgain0_l VDDD VSS sg13g2_buf_1
xshiftindex4 VDD VSS VDDD index4_b index4 index4_n level_shift
xshiftindex3 VDD VSS VDDD index3_b index3 index3_n level_shift
xshiftindex2 VDD VSS VDDD index2_b index2 index2_n level_shift
xshiftindex1 VDD VSS VDDD index1_b index1 index1_n level_shift
xshiftindex0 VDD VSS VDDD index0_b index0 index0_n level_shift
xshiftphase5 VDD VSS VDDD phase5_b phase5 phase5_n level_shift
xshiftphase4 VDD VSS VDDD phase4_b phase4 phase4_n level_shift
xshiftphase3 VDD VSS VDDD phase3_b phase3 phase3_n level_shift
xshiftphase2 VDD VSS VDDD phase2_b phase2 phase2_n level_shift
xshiftphase1 VDD VSS VDDD phase1_b phase1 phase1_n level_shift
xshiftphase0 VDD VSS VDDD phase0_b phase0 phase0_n level_shift
xshiftquad4 VDD VSS VDDD quad4_b quad4 quad4_n level_shift
xshiftquad3 VDD VSS VDDD quad3_b quad3 quad3_n level_shift
xshiftquad2 VDD VSS VDDD quad2_b quad2 quad2_n level_shift
xshiftquad1 VDD VSS VDDD quad1_b quad1 quad1_n level_shift
xshiftquad0 VDD VSS VDDD quad0_b quad0 quad0_n level_shift
xshiftqgain4 VDD VSS VDDD qgain4_b qgain4 qgain4_n level_shift
xshiftqgain3 VDD VSS VDDD qgain3_b qgain3 qgain3_n level_shift
xshiftqgain2 VDD VSS VDDD qgain2_b qgain2 qgain2_n level_shift
xshiftqgain1 VDD VSS VDDD qgain1_b qgain1 qgain1_n level_shift
xshiftqgain0 VDD VSS VDDD qgain0_b qgain0 qgain0_n level_shift

.ends luzquad
