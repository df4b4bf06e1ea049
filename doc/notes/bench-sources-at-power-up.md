# Bench sources at power-up

The whole-channel fixture drove the ramp pins and the pickup at their 1.2 V common mode from time zero while VDD ramped from zero. The ladders then held the bases at 1.2 V with the collectors near 0.3 V, and the tester pass stopped on 'timestep too small' at 4.4 us (VDD 1.44 V) in a core device of the sine's B core. On the chip, the ramp generator and the pickup's bias share the supply and can't lead it.

The ramp source and the pickup model take the fixture's supply rise time, and their common mode comes up with the supply over it.
