# Registers left unknown by a reset held from time zero

The first run of the logic bench read back all zeros after the power-up reset, and the chop phase did not toggle on any REF edge until a second reset. RSTN was low from time zero. d_cosim sets the Icarus inputs when the simulation starts, before the logic's processes wait on them, so the fall of RSTN from unknown to 0 is never seen by the `negedge rstn` of the registers. They stayed unknown, the chop phase toggled from unknown to unknown, and no output changed, so the bridges kept their initial 0. Only a load, after 21 shifts had filled the shift register with known bits, gave the codes a value.

The logic is right as it stands: a reset held low at power-up clears the registers in the silicon. The bench now starts RSTN high and pulls it low from 0.5 to 1.5 us, as the whole-channel fixture already does at 1 us. Any deck that runs luzquad_ctrl in d_cosim must do the same. The Icarus reset test powers up with RSTN unknown and then drives it low, which the registers do see.
