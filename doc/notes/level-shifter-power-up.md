# Level shifters at power-up

Once the trim codes reached the core through the register, each code bit passed a kit buffer on VDDD and a level shifter on VDD, as the chop already did. In the fixture both supplies ramped together over 10 us. Below about 0.6 V of VDDD neither pull-down of a level shifter's latch conducts, so its cross-coupled PMOS pair settled with the output high: every code bit and the chop read 1 while VDD rose, and all of them flipped to their loaded values together when VDDD passed the threshold, near 4.9 us. The tester pass of tt sample 2 and the evaluation of tt sample 1 then stopped there on 'timestep too small', in the V/I's and the shaper core's npn13G2.

A bench that replaced each level shifter by a 1 kohm resistor to VDD or VSS, so that the codes followed VDD from the start, ran sample 2 through the ramp. The fixture now brings VDDD up within 1 us, ahead of VDD, and the datasheet asks for that order. With it, scratch runs of the first 12 us of the quadrature deck (the flattened decks of that run with the fixture changed, the codes of tt sample 1 loaded in the evaluations) completed with no stop in every case tried: the evaluation and the tester pass of all 20 mismatch samples at tt, the evaluation of all 20 at slow_cold and at fast_hot, and the tester pass of samples 1 to 8 at the slow and fast processes.

A level shifter that powers up low whatever VDDD does (an asymmetric latch or a power-on clear) would lift the order requirement. It is not built.
