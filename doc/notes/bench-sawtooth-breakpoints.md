# Sawtooth corners and the time step

The first transients of the shaper and of the whole channel stopped at a ramp wrap with 'timestep too small', naming a core npn13G2. Turning off HBT self-heating, loosening reltol, changing the integration method and slowing the flyback to 100 ns all failed at the same corner of the sawtooth. The bench sawtooth was a PULSE source with a zero pulse width, so the end of the rise coincided with the start of the flyback (and the end of the flyback with the next period). The sawtooth now has a 1 ns top and a 1 ns foot, which keeps the breakpoints apart; the flyback is still 10 ns and the slope changes by 12 ns in a period.
