* luzquad mid codes

* Mid scale for both codes until the trim procedure sets them
vindex4 index4 0 {vdd}
vindex3 index3 0 0
vindex2 index2 0 0
vindex1 index1 0 0
vindex0 index0 0 0
vquad4 quad4 0 {vdd}
vquad3 quad3 0 0
vquad2 quad2 0 0
vquad1 quad1 0 0
vquad0 quad0 0 0
