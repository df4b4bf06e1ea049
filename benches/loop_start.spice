luzquad loops: start-up of the loop bench's circuit from a 10 us supply ramp, all loops closed

* luzquad.trimmed loop gives the node voltages at the end of this run to benches/loop.spice as
* nodesets. Gmin and source stepping pass through an unstarted circuit that Newton can't follow
* to the started one at slow_cold; this start-up is the path that the chip takes.
.include loop_circuit.spice
* every loop closed, as loop_circuit.spice leaves them
.param supply_rise=10u

* time points every 200 ns through the supply ramp, as in the whole-channel fixture
vrampclock rampclock 0 pulse(0 1 0 1n 1n 1n 200n 50)
rrampclock rampclock 0 1meg

.control
* A 10 us ramp as in the whole-channel fixture, and 50 us after it, five times the 10 us that
* the start-up bench takes to settle to 1 percent. The 20 us ramp and 130 us after it of the first
* cut made the slow_cold path (search, start-up, six operating points from nodesets) take over the
* bench's 6 minutes with eight runs at once in the CI run of 19dcf2b.
tran 50n 60u 0 200n
wrnodev loop_start.ic
rusage all
.endc
.end
