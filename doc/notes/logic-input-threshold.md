# Chop phase lost at every second reference edge

The first offset run over mismatch gave the same output mean in every cycle, so the core offset was not chopped. The chop phase toggled once and then stayed put: the logic input bridge had separate low and high thresholds, so a REF edge that the analog solver resolved in several steps read 0, then X, then 1, and the flip-flop saw two rising edges in one. The input bridge of the control logic now has one threshold at half the logic supply, and the offset bench shows the square wave alternate from cycle to cycle.
