# Operating point at slow_cold

At slow_cold the DC benches and the loop bench found no operating point: gmin stepping, source stepping and the transient fallback all failed in a core npn13G2, and with HBT self-heating on, the kit's temperature limiter reported NaN for a cut-off device. Self-heating is now off in the shaper array (about 1 uW a device, 0.01 K of rise), and the simulator's gmin is raised from 1e-12 to 1e-10 S for every bench, which leaks about 0.1 nA at 1 V, under 0.01 percent of the smallest core current. With both changes the whole-channel transients converge at every corner, but the DC benches at slow_cold still failed once the input was off zero, which has its own note.
