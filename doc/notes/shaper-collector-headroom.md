# Collector headroom at fast_hot

With the collectors held at 2.0 V the smallest npn13G2 collector-emitter voltage was 0.37 V at fast_hot, under the 0.4 V floor. The emitters follow the highest base, and from slow_cold to fast_hot they move from 0.96 V to 1.63 V, because Vbe falls and the PTAT string and ladder drops rise together. A fixed collector level therefore has a window of 2.03 V to 2.46 V, and the block bench now holds the collectors at 2.2 V, which gives 0.57 V at fast_hot and 1.24 V at slow_cold. A cascode gate that follows only the ramp common mode will not hold this window unless its level sits in it at every corner; a gate referenced to a replica emitter would track the movement instead.
