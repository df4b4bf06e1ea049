luzquad logic bench: the control logic in Icarus drives the signal path model through its codes and chop

* luzquad.logic runs this deck in a folder of its own, beside the compiled logic, the compiled
* model, the bench instruments and the stimulus it writes: TRIM_SCK, TRIM_SDI, TRIM_LD, RSTN, REF,
* the DC ramp points, the model's parameters and the .tran line
.include instruments.spice
.include logic_stimulus.spice

.param vdd=3.3 vdd_core=1.2 full_scale=0.5

* supply and pickup at plus full scale
vdd vdd 0 {vdd}
vsignal signal 0 {full_scale}
xpickup signal inp inn pickup

* ramp pins, 50 ohm each
rrampp rampp_source rampp 50
rrampn rampn_source rampn 50

* logic inputs through 50 ohm into 1 pF of pin
rrstn rstn_source rstn 50
crstn rstn 0 1p
rref ref_source ref 50
cref ref 0 1p
rsck trim_sck_source trim_sck 50
csck trim_sck 0 1p
rsdi trim_sdi_source trim_sdi 50
csdi trim_sdi 0 1p
rld trim_ld_source trim_ld 50
cld trim_ld 0 1p

* One threshold, as in the channel: an input between two thresholds reads X, and 0-X-1 counts as
* two rising edges.
ainputs [rstn ref trim_sck trim_sdi trim_ld] [rstn_d ref_d trim_sck_d trim_sdi_d trim_ld_d] logic_inputs
.model logic_inputs adc_bridge(in_low={0.5*vdd_core} in_high={0.5*vdd_core} rise_delay=50p fall_delay=50p)

* control logic in Icarus, with the channel's 2 ns output delay against time reversal
acontrol [rstn_d ref_d trim_sck_d trim_sdi_d trim_ld_d]
+ [chop_d chopo_d trim_sdo_d index4_d index3_d index2_d index1_d index0_d
+ phase5_d phase4_d phase3_d phase2_d phase1_d phase0_d quad4_d quad3_d quad2_d quad1_d quad0_d
+ qgain4_d qgain3_d qgain2_d qgain1_d qgain0_d] control
.model control d_cosim simulation="ivlng" sim_args=["luzquad_ctrl.vvp"] delay=2n

* logic outputs at 1.2 V with 1 ns edges; an unknown output sits at the model's threshold
aoutputs [chop_d chopo_d trim_sdo_d index4_d index3_d index2_d index1_d index0_d
+ phase5_d phase4_d phase3_d phase2_d phase1_d phase0_d quad4_d quad3_d quad2_d quad1_d quad0_d
+ qgain4_d qgain3_d qgain2_d qgain1_d qgain0_d]
+ [chop chopo trim_sdo index4 index3 index2 index1 index0
+ phase5 phase4 phase3 phase2 phase1 phase0 quad4 quad3 quad2 quad1 quad0
+ qgain4 qgain3 qgain2 qgain1 qgain0] logic_outputs
.model logic_outputs dac_bridge(out_low=0 out_high={vdd_core} out_undef={0.5*vdd_core} t_rise=1n t_fall=1n)
rchopo chopo 0 1meg
rsdo trim_sdo 0 1meg

* signal path model at its trimmed codes, the mid codes
* Its .model line is in the stimulus, with core offset terms that show the chop state in both outputs.
nmodel vdd 0 inp inn rampp rampn chop outip outin outqp outqn
+ index4 index3 index2 index1 index0 phase5 phase4 phase3 phase2 phase1 phase0
+ quad4 quad3 quad2 quad1 quad0 qgain4 qgain3 qgain2 qgain1 qgain0 signal_path
xloadi outip outin output_load
xloadq outqp outqn output_load

.control
pre_osdi luzquad.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save time outip outin outqp outqn chop chopo trim_sdo index4 index3 index2 index1 index0
+ phase5 phase4 phase3 phase2 phase1 phase0 quad4 quad3 quad2 quad1 quad0 qgain4 qgain3 qgain2 qgain1 qgain0
run
let out_i = v(outip) - v(outin)
let out_q = v(outqp) - v(outqn)
wrdata logic_bench.dat out_i out_q v(chop) v(chopo) v(trim_sdo) v(index4) v(index3) v(index2) v(index1) v(index0)
+ v(phase5) v(phase4) v(phase3) v(phase2) v(phase1) v(phase0) v(quad4) v(quad3) v(quad2) v(quad1) v(quad0)
+ v(qgain4) v(qgain3) v(qgain2) v(qgain1) v(qgain0)
rusage all
.endc
.end
