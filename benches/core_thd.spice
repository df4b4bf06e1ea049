shaper core THD at 1 kHz and 10 kHz

* The ramp span comes from a bench span replica of the same rppd units and PTAT current type as
* the ladders, so it is the block's own period at 27 C and 3.3 V (0.02 percent from the THD
* optimum of the span_dc search at tt) and follows rppd and temperature as RSPAN does on chip. No
* further span search is run; the replica ratio is held at every corner.
.include instruments.spice
.include core/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save time i(vsp) i(vsn) i(vcp) i(vcn) v(tsa) v(tsb) v(tca) v(tcb)

* one and a half periods: the second half-cycle holds the flyback and its recovery
tran 20n 1520u 0 1u
let sine = i(vsn) - i(vsp)
let cosine = i(vcn) - i(vcp)
wrdata core_1k.dat sine cosine v(tsa) v(tsb) v(tca) v(tcb)

alterparam frequency=10k
reset
tran 2n 170u 0 100n
let sine = i(vsn) - i(vsp)
let cosine = i(vcn) - i(vcp)
wrdata core_10k.dat sine cosine v(tsa) v(tsb) v(tca) v(tcb)
rusage time
rusage all
.endc
.end
