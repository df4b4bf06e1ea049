# Ramp common mode lowered to 1.2 V

The first whole-channel transient stopped with 'timestep too small' in a core transistor just before the ramp wrap. The collectors sat at the ramp common mode plus 0.25 V while the emitters rise by several hundred millivolts towards the ends of the ramp, so the npn13G2 saturated (Vce 0.17 V). The cascode gate now follows the mean of the four emitter nodes plus a PTAT offset, which holds Vce between 0.5 and 0.9 V at every corner. An hv NMOS cascode with its source near 2 V needs a gate about 1.1 V higher because of the body effect, so the ramp common mode was lowered from the 1.5 V of the plan to 1.2 V to keep the gate bias inside a 3.0 V supply. The bench ramp model and the datasheet use 1.2 V; the usable window is about 1.05 to 1.4 V.
