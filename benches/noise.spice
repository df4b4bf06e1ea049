luzquad noise: output noise of the whole core at one chop state and one ramp point, loops closed

* The core is held still (chop low, ramp at the sine's peak), so .noise sees one linear circuit. A
* chopped, ramped channel has no such point, so the figures that luzquad.post noise takes from
* this run are an estimate.
.include loop_circuit.spice
.param supply_rise=0

* ramp at a quarter of the span from its start, where the sine peaks and the cosine crosses zero
.param ramp_unit=-0.5 signal_ac=1

.control
set wr_singlescale
set wr_vecnames
op
* pickup voltage source as the input: the 500 ohm legs of the pickup count in the input noise
* every generator's share at each decade, for the share of the rppd resistors
noise v(outip,outin) vsignal dec 10 10 1meg 10
setplot noise1
set filetype=ascii
write noise_devices.raw
rusage all
.endc
.end
