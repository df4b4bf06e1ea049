Chopper switching at 10 kHz

vsup VDD 0 {vdd}

* chop drive with 2 ns edges and a logic output resistance
vchop chopsrc 0 pulse(0 {vdd} 50u 2n 2n 49.998u 100u)
rchop chopsrc CHOP 1k

* input side, pickup legs
vinp inpsrc 0 1.45
vinn innsrc 0 0.95
rinp inpsrc INP 500
rinn innsrc INN 500
cinp VIP 0 0.3p
cinn VIN 0 0.3p

* current lines, unequal so that the swap shows
* (ammeter currents are positive into the 2.0 V sources)
ixsp VDD XSP 20u
ixsn VDD XSN 21u
ixcp VDD XCP 22u
ixcn VDD XCN 23u

* virtual grounds as ammeters
visp ISP 0 2.0
visn ISN 0 2.0
viqp IQP 0 2.0
viqn IQN 0 2.0

xchop VDD 0 CHOP INP INN VIP VIN XSP XSN XCP XCN ISP ISN IQP IQN chopper

.control
set num_threads=1
echo "chop_tran: transient over two chop periods"
tran 1n 250u 40u
let isp = i(visp)
let isn = i(visn)
let iqp = i(viqp)
let iqn = i(viqn)
* mean over whole periods; the ideal is the mean of the two lines
meas tran isp_mean avg isp from=50u to=250u
meas tran iqn_mean avg iqn from=50u to=250u
let isp_err_na = (isp_mean - 20.5u)*1e9
let iqn_err_na = (iqn_mean - 22.5u)*1e9
* charge per edge from the excess over the ideal current around each edge
meas tran q_rise integ isp from=149.9u to=151u
meas tran q_fall integ isp from=199.9u to=201u
let q_rise_fc = (q_rise - 20u*0.1u - 21u*1.0u)*1e15
let q_fall_fc = (q_fall - 21u*0.1u - 20u*1.0u)*1e15
print isp_err_na iqn_err_na q_rise_fc q_fall_fc
* make before break: overlap of the two switch sets and line excursion
meas tran t_xon when v(xchop.xon)=1.65 rise=2
meas tran t_soff when v(xchop.son)=1.65 fall=2
meas tran t_son when v(xchop.son)=1.65 rise=2
meas tran t_xoff when v(xchop.xon)=1.65 fall=2
let overlap_rise_ns = (t_soff - t_xon)*1e9
let overlap_fall_ns = (t_xoff - t_son)*1e9
meas tran xsp_max max v(XSP) from=149u to=152u
meas tran xsp_min min v(XSP) from=149u to=152u
print overlap_rise_ns overlap_fall_ns xsp_max xsp_min
meas tran vip_a avg v(VIP) from=120u to=140u
meas tran vip_b avg v(VIP) from=170u to=190u
print vip_a vip_b
meas tran idd_avg avg i(vsup) from=50u to=250u
let ichop_ua = -idd_avg*1e6 - 86
print ichop_ua
rusage all
.endc
.end
