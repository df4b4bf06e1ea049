# Output common-mode return ratio starts at -180 degrees

The return ratio of the output common-mode loop, broken between CMO and CMI, reads -3300 at 10 Hz instead of +3300, and its phase rises towards -90 degrees instead of falling from 0. With CMO and CMI apart, the first-stage common mode is held only by its own output resistances, and the path through Rf to the inputs and back through the tail forms a local positive loop, so the broken loop has one right-half-plane pole. The closed loop is stable: the start-up bench settles both output common modes at VDD/2 at every corner. The phase-margin measurement therefore accepts a start near -180 degrees as well as near 0 and counts the margin from -180 in both cases, so a loop that lags past -180 at unity gain still reads negative. The fix was in the measurement, not the circuit.
