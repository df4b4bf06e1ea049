# Icarus 'time reversal' at a REF edge

The whole-channel bench stopped on `Error: time reversal (... -> ...) in Icarus Shim VPI!` in the crossing at fast and hot with VDD at 3.0 V, and again at tt with the extracted shaper core, at every REF edge. d_cosim advances Icarus to the end of each accepted analog step. When the logic answers a REF edge, d_cosim truncates that step to the answer's time plus a third of its output delay, and with a delay of 200 ps the truncated step ends a few picoseconds before the time Icarus has already reached. The shim then refuses to go back.

The control logic's d_cosim output delay is now 2 ns, longer than the analog step that follows a REF edge with its 2 ns rise, so the answer is delivered in the future and no step is truncated. In tester mode the REF edge comes from its own PWL source with 2 ns edges for the same reason.

With the longer delay the first chop edge at 10 us then stopped a tt run on 'timestep too small' at the level shifter's latch node. The bridges from the logic now give 1 ns edges into the kit's buffers, and the latch nodes carry their 5 fF wire load estimates.
