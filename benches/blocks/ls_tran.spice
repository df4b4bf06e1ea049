Level shifter delays
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd_core}
* core-logic drive through a real edge
Vin src 0 pulse(0 {vdd_core} 20n 0.2n 0.2n 50n 100n)
Rin src a 1k
Xls vdd 0 vddd a y yb level_shift
Cy y 0 50f
Cyb yb 0 50f
* switching thresholds
Vhd hd 0 {vdd_core/2}
Vho ho 0 {vdd/2}

.control
set num_threads=1
save a y yb hd ho vdd#branch
tran 5p 200n
echo "transient done"
meas tran a_rise when v(a)=v(hd) rise=1
meas tran a_fall when v(a)=v(hd) fall=1
meas tran y_rise when v(y)=v(ho) rise=1
meas tran y_fall when v(y)=v(ho) fall=1
meas tran yb_fall when v(yb)=v(ho) fall=1
meas tran yb_rise when v(yb)=v(ho) rise=1
let t_rise_ns = (y_rise - a_rise)*1e9
let t_fall_ns = (y_fall - a_fall)*1e9
let tb_fall_ns = (yb_fall - a_rise)*1e9
let tb_rise_ns = (yb_rise - a_fall)*1e9
print t_rise_ns t_fall_ns tb_fall_ns tb_rise_ns
meas tran y_high avg v(y) from=60n to=69n
meas tran y_low avg v(y) from=110n to=119n
let ivdd = -i(vdd)
meas tran idd_static_avg avg ivdd from=110n to=119n
let idd_static_na = idd_static_avg*1e9
print idd_static_na
rusage all
.endc
.end
