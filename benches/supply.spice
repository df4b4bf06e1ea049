luzquad supply current at full-scale input, mean over two reference cycles

.include fixture.spice

.control
save time i(vdd)
tran 50n 310u 0 1u
meas tran idd_mean avg i(vdd) from=110u to=310u
let idd_ma = -idd_mean*1000
print idd_ma
rusage all
.endc
.end
