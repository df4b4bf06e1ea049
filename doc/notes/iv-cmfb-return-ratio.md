# Output common-mode return ratio starts at -180 degrees

The loop bench measures the output common-mode loop at the CMO to CMI connection by double injection: a series voltage source and a shunt current source, both zero at DC, each driven in an AC run of its own, and the two results combined as T = (Tv Ti - 1)/(Tv + Ti + 2). Both sides of the break keep their loads, CMO its diode MC4 and CMI the gates of the first-stage loads M3 and M4.

The return ratio reads -2228 at 10 Hz at tt instead of a positive value (loop bench on 7ddcf6b), and its phase rises towards -90 degrees instead of falling from 0. With CMO and CMI apart, the first-stage common mode is held only by its own output resistances, and the path through Rf to the inputs and back through the tail forms a local positive loop, so the return ratio has one right-half-plane pole. The closed loop is stable: the start-up bench settles both output common modes at VDD/2 at every corner. The phase-margin measurement therefore accepts a start near -180 degrees as well as near 0 and counts the margin from -180 in both cases, so a loop that lags past -180 at unity gain still reads negative.

A break by a large choke with the injection through a large capacitor is not valid at this point. It holds only where the driven side's impedance is far above the driving side's, while here the gates of M3 and M4 load MC4's 1/gm with a pole within about a decade of the crossover, and such a break leaves that load out. The note on the output common-mode loop under load has the margins that it read.
