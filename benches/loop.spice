luzquad loops: return ratio of each I/V amplifier loop by double injection in the whole core

* luzquad.trimmed loop appends the control block that luzquad.post writes from its table of loops:
* for each loop a series voltage and then a shunt current injected through its breakers, two AC runs
* on one reading of the netlist. Each AC run finds its operating point again, and the DC circuit is
* the same in every run. Where ngspice's own operating-point search fails (at slow_cold it passes
* through the unstarted circuit), the deck runs again with the node voltages at the end of
* benches/loop_start.spice as nodesets.
.include loop_circuit.spice
.param supply_rise=0
.end
