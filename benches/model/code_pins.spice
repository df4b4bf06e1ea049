* luzquad code pins of the model's block runs and model runs

* The blocks and the model take their codes at their pins, as static levels of 0 or VDD.
.param index_code=16 quad_code=16 phase_code=32 qgain_code=16

* index code bits
vindex0 index0 0 {vdd*(floor(index_code/1) - 2*floor(index_code/2))}
vindex1 index1 0 {vdd*(floor(index_code/2) - 2*floor(index_code/4))}
vindex2 index2 0 {vdd*(floor(index_code/4) - 2*floor(index_code/8))}
vindex3 index3 0 {vdd*(floor(index_code/8) - 2*floor(index_code/16))}
vindex4 index4 0 {vdd*(floor(index_code/16) - 2*floor(index_code/32))}

* quadrature code bits
vquad0 quad0 0 {vdd*(floor(quad_code/1) - 2*floor(quad_code/2))}
vquad1 quad1 0 {vdd*(floor(quad_code/2) - 2*floor(quad_code/4))}
vquad2 quad2 0 {vdd*(floor(quad_code/4) - 2*floor(quad_code/8))}
vquad3 quad3 0 {vdd*(floor(quad_code/8) - 2*floor(quad_code/16))}
vquad4 quad4 0 {vdd*(floor(quad_code/16) - 2*floor(quad_code/32))}

* phase code bits
vphase0 phase0 0 {vdd*(floor(phase_code/1) - 2*floor(phase_code/2))}
vphase1 phase1 0 {vdd*(floor(phase_code/2) - 2*floor(phase_code/4))}
vphase2 phase2 0 {vdd*(floor(phase_code/4) - 2*floor(phase_code/8))}
vphase3 phase3 0 {vdd*(floor(phase_code/8) - 2*floor(phase_code/16))}
vphase4 phase4 0 {vdd*(floor(phase_code/16) - 2*floor(phase_code/32))}
vphase5 phase5 0 {vdd*(floor(phase_code/32) - 2*floor(phase_code/64))}

* Q gain code bits
vqgain0 qgain0 0 {vdd*(floor(qgain_code/1) - 2*floor(qgain_code/2))}
vqgain1 qgain1 0 {vdd*(floor(qgain_code/2) - 2*floor(qgain_code/4))}
vqgain2 qgain2 0 {vdd*(floor(qgain_code/4) - 2*floor(qgain_code/8))}
vqgain3 qgain3 0 {vdd*(floor(qgain_code/8) - 2*floor(qgain_code/16))}
vqgain4 qgain4 0 {vdd*(floor(qgain_code/16) - 2*floor(qgain_code/32))}
