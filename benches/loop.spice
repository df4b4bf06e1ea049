luzquad loops: return ratio of each I/V amplifier loop, broken one at a time in the whole core

.include instruments.spice
.include ../spice/luzquad_shaper.spice

* which loop is broken: 1 and 2 differential (I, Q), 3 and 4 output common mode, 5 and 6 input common mode
.param loop=1 ramp_common=1.2

vdd vdd 0 {vdd}
vbench bench 0 {vdd}

.include codes.spice
vchop chop 0 0

* ramp at the wrap, pickup at zero
vunit unit 0 -1
xramp unit rspanp rspann rampp rampn ramp_source common={ramp_common}
vsignal signal 0 0
xpickup signal inp inn pickup
xiptat iptat bench 0 iptat_source

* the core, as in luzquad_core, with each loop closed through a breaker
xbias vdd 0 iptat ib_dac ib_cas ib_ivi ib_ivq ib_vi bias
xchopper vdd 0 chop inp inn vip vin xsp xsn xcp xcn isp isn iqp iqn chopper
xvi vdd 0 vip vin ib_vi tsa tsb tca tcb vi_converter
xshaper vdd 0 rampp rampn rspanp rspann ib_dac ib_cas
+ index0 index1 index2 index3 index4 quad0 quad1 quad2 quad3 quad4
+ tsa tsb tca tcb xsp xsn xcp xcn cms_in cmc_in luzquad_shaper
xampi vdd 0 ib_ivi isn isp outip outin fbip fbin cmoi cmii cms_out iv_amp
xampq vdd 0 ib_ivq iqn iqp outqp outqn fbqp fbqn cmoq cmiq cmc_out iv_amp

* breakers: a short, or at AC a 1 GH series choke and a 1 F injection
.subckt breaker FROM TO INJECT open=0
lseries FROM TO {1e-9 + open*1e9}
cinject TO INJECT {1e-15 + open}
.ends breaker
xbreak1 outip fbip injp breaker open={loop == 1}
xbreak2 outin fbin injn breaker open={loop == 1}
xbreak3 outqp fbqp injp breaker open={loop == 2}
xbreak4 outqn fbqn injn breaker open={loop == 2}
xbreak5 cmoi cmii injc breaker open={loop == 3}
xbreak6 cmoq cmiq injc breaker open={loop == 4}
xbreak7 cms_out cms_in injc breaker open={loop == 5}
xbreak8 cmc_out cmc_in injc breaker open={loop == 6}
vinjectp injp 0 dc 0 ac 0.5
vinjectn injn 0 dc 0 ac -0.5
vinjectc injc 0 dc 0 ac 1

xloadi outip outin output_load
xloadq outqp outqn output_load

.control
set wr_singlescale
set wr_vecnames
let loop_index = 1
foreach loop 1 2 3 4 5 6
  alterparam loop = $loop
  reset
  ac dec 20 10 1g
  if $loop = 1
    let ratio = -(v(outip)-v(outin))/(v(fbip)-v(fbin))
  end
  if $loop = 2
    let ratio = -(v(outqp)-v(outqn))/(v(fbqp)-v(fbqn))
  end
  if $loop = 3
    let ratio = -v(cmoi)/v(cmii)
  end
  if $loop = 4
    let ratio = -v(cmoq)/v(cmiq)
  end
  if $loop = 5
    let ratio = -v(cms_out)/v(cms_in)
  end
  if $loop = 6
    let ratio = -v(cmc_out)/v(cmc_in)
  end
  let ratio_real = real(ratio)
  let ratio_imag = imag(ratio)
  wrdata loop_$loop ratio_real ratio_imag
end
.endc
.end
