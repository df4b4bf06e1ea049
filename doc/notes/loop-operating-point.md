# Operating point of the loop bench at slow_cold

## What failed

After the trim cells were added, the loop bench found no operating point at slow_cold: dynamic and true gmin stepping and source stepping failed, and ngspice's last fallback, a transient from its own start, had not finished after 8 minutes in the CI run of a782287, so pm_dm and pm_aux had no figure there. Opening all six loops on one operating point with `alter` (one search instead of six) did not help: the one search failed in the same way.

## What the runs showed

Single `op` runs of the loop circuit (scratch decks, not committed), one corner each, without mismatch:

- At tt and fast_hot, ngspice's own search converges by dynamic gmin stepping in about 9 s. At slow_cold it passes through the unstarted circuit and fails, as in the note on the DC operating point of the whole core at slow_cold.
- Nodesets taken from the end of a start-up transient let the search at slow_cold converge at once (6 s), but at tt the same search then needs 50 to 60 s, and at fast_hot its gmin stepping failed and it fell through to the transient fallback. This held even with nodesets written from a converged operating point, and with nodesets on subsets of the nodes (bias only, V/I only, everything outside the shaper, shaper and V/I): only the whole set converged at slow_cold, and every subset that held shaper nodes slowed or stopped the search at tt. ngspice re-initialises every junction at the start of each search, so a nodeset is a hint for the first iterations and not a starting point; why the direct iteration fails from the solution at tt was not found.
- The first start-up deck ran with loop 1 open: its 1 GH choke and 1 F injection held the I amplifier's feedback nodes near 0 V through the whole transient, so its nodesets described another circuit. The start-up now closes every loop.
- ngspice's `optran` with a 20 us supply ramp over 150 us, run as the search itself, had not finished after 2 minutes at tt and slow_cold.
- The settled start-up at tt agrees with the operating point from ngspice's own search to 10 uV at every node except leakage-held ones (a NAND stack node in the chopper, and metal pieces of the extracted core that connect to nothing but capacitance).

## Fix

luzquad.trimmed loop runs benches/loop.spice with ngspice's own search first, one search for each loop as before. If the log shows that the search has reached the transient fallback, that run is ended and the deck runs again with the node voltages at the end of benches/loop_start.spice as nodesets: a 150 us transient from a 20 us supply ramp with all loops closed, as the chip starts. At tt and fast_hot the first run completes, in about 85 s; at slow_cold the second does, 164 s in all. Margins in these runs: pm_dm 72.7, 73.6 and 71.2 deg and pm_aux 68.5, 69.8 and 66.9 deg worst at tt, slow_cold and fast_hot (`signoff sim signoff/luzquad.toml loop` at each corner, on this commit's circuit).

## Under load

In the CI run of 19dcf2b on the slower machine (eight runs at once) the slow_cold path took longer than the bench's 6 minutes: the search ran 1 minute 17 before it reached the transient fallback, the start-up from the 20 us ramp to 150 us 2 minutes 50, and each of the six operating points from nodesets about 40 s, so the run was ended after the second loop and pm_dm and pm_aux had no figure at slow_cold. The start-up now takes the whole-channel fixture's 10 us ramp and ends 50 us after it (benches/loop_start.spice), five times the start-up bench's settling; the six searches from nodesets are as before.
The search is now ended at its first failed fallback (dynamic gmin stepping) instead of at the transient fallback. At slow_cold on 462cd6e's circuit with two runs at once (`signoff sim` of the loop bench at slow_cold and at tt together) the slow_cold path took 3 minutes 5 (search 32 s, start-up 70 s, six loops 80 s) and read pm_dm 73.6 and pm_aux 69.8 deg; tt took its direct path in 1 minute 52. No CI run has been made with it.

The loops then ran on one reading of the netlist: benches/loop.spice opened and closed the breakers (top-level chokes and injection capacitors in benches/loop_circuit.spice at the time) with `alter` between AC runs instead of `alterparam` and `reset`, which read the netlist again for each loop. Each AC run still finds its own operating point. The breakers are now zero-valued sources for double injection, two AC runs a loop, which the note on the output common-mode loop under load describes. On 02bb587's circuit, a scratch comparison of the slow_cold path from the same nodesets wrote the six loop records byte for byte the same as the reset version, 2 minutes against 2 minutes 30 alone; `signoff sim` of the loop bench at slow_cold, with three other runs on the machine, took 3 minutes 39 (search 28 s, start-up 70 s, six loops 107 s) and read pm_dm 73.6 and pm_aux 69.8 deg as before.
