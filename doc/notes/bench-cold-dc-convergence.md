# DC operating point of the whole core at slow_cold

The DC benches (quadrature, surface) and the loop bench find no operating point at slow_cold once the pickup input is off zero. Direct Newton, gmin stepping, source stepping and the transient fallback all stop in a core npn13G2, with the input at 0.1 mV as well as at full scale. With the input at exactly zero, or at tt and fast_hot, the same decks converge, and the whole-channel transients converge and run at slow_cold, so the channel itself works there. Raising gmin to 1e-9 S let the loop bench converge once, to a state whose loop gains were below one, which is not the working point. The cause is not found yet; the rows of these benches stay open at slow_cold, and a bench that does not converge fails rather than passing.
