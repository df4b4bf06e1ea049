shaper core span search: DC shapes at five span scales around the replica's span

.include ../instruments.spice
.include fixture.spice

.control
set wr_singlescale
set wr_vecnames
op
let span = v(rspanp) - v(rspann)
print span

* 32 ramp points at (k + 0.5)/32 - 0.5 of the span, so no point sits on the wrap
foreach scale 0.99 0.995 1.0 1.005 1.01
  alter espan gain = $scale
  dc vunit -0.96875 0.97 0.0625
  wrdata span_{$scale}.txt i(vsp) i(vsn) i(vcp) i(vcn)
end
rusage all
.endc
.end
