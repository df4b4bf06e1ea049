* luzquad bench instruments

* Pickup: 500 ohm per leg, 1 nF across, common mode 1.2 V.
* SIGNAL carries the differential source voltage against ground.
.subckt pickup SIGNAL INP INN rise=0
* Its bias comes up with the supply over rise, as the chip's own input bias would.
.func up() {rise > 0 ? min(1, time/rise) : 1}
bplus splus 0 v = 1.2*up() + v(SIGNAL)/2
bminus sminus 0 v = 1.2*up() - v(SIGNAL)/2
rplus splus INP 500
rminus sminus INN 500
cacross INP INN 1n
.ends pickup

* Ramp generator: UNIT is a unit sawtooth from -1 to +1 over one span. The generator reads the span from
* RSPANP-RSPANN and regulates the voltage at the ramp pins to it, so the 50 ohm per pin and
* the ladder load do not shorten the span; the correction is low-passed at 1 us, so the
* 10 ns flyback still sees the 50 ohm.
.subckt ramp_source UNIT RSPANP RSPANN RAMPP RAMPN common=1.5 rise=0
* The generator shares the supply, so its common mode comes up with it over rise.
.func up() {rise > 0 ? min(1, time/rise) : 1}
bplus tplus 0 v = {common}*up() + v(UNIT)*v(RSPANP,RSPANN)/4
bminus tminus 0 v = {common}*up() - v(UNIT)*v(RSPANP,RSPANN)/4
bdriveplus dplus 0 v = v(tplus) + 50*v(lplus)
bdriveminus dminus 0 v = v(tminus) + 50*v(lminus)
vsenseplus dplus oplus 0
vsenseminus dminus ominus 0
rplus oplus RAMPP 50
rminus ominus RAMPN 50
bcurrentplus iplus 0 v = i(vsenseplus)
bcurrentminus iminus 0 v = i(vsenseminus)
rfilterplus iplus lplus 1k
rfilterminus iminus lminus 1k
cfilterplus lplus 0 1n
cfilterminus lminus 0 1n
rspanload RSPANP RSPANN 100meg
.ends ramp_source

* PTAT bias: VT ln 8 over a kit rppd (10 uA at 27 C), sunk from IPTAT through a cascoded mirror
.subckt iptat_source IPTAT SUPPLY VSS
bptat ptat VSS v = 8.617333e-5*(temper+273.15)*ln(8)
vsense ptat rtop 0
xreference rtop VSS VSS rppd w=2e-6 l=41.34e-6 b=0 m=1
fcopy SUPPLY diode vsense 1
xdiode diode diode VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xmirror mid diode VSS VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
xcascode IPTAT cascode mid VSS sg13_hv_nmos w=4u l=1u ng=1 m=1
vcascode cascode VSS 1.6
.ends iptat_source

* Unit sawtooth from -1 to +1 over each period from start, with a 10 ns flyback. A 1 ns top
* and foot keep the pulse corners apart: coincident breakpoints stop ngspice's time step at the wrap.
.subckt sawtooth UNIT period=100u start=10u
vsaw UNIT 0 pulse(-1 1 {start} {period-12n} 10n 1n {period})
.ends sawtooth

* Output load: 10 pF per side, 200 kohm across
.subckt output_load P N
cplus P 0 10p
cminus N 0 10p
racross P N 200k
.ends output_load

* Forced DC points, one stair each: the ramp point steps through its grid, then the input level,
* then the chop state. Until start the ramp sits at its first point with the input at zero. From
* then on FRACTION, SIGNAL and CHOP (0 or 1) move to each new stair over edge and hold for the
* rest of it; stair n is settled at start + (n + 1) hold. The tick source puts a time point at
* every edge and at every stair end.
.subckt stairs FRACTION SIGNAL CHOP points=32 levels=2 first=0.5 step=-1 start=100u hold=100u edge=10u
+ fall=1n

* breakpoints at both ends of every step's edge, and fall before it. Two breakpoints 1 ns apart
* restart the time step from about 0.1 ns; a fall as long as the edge keeps them apart.
vtick tick 0 pulse(0 1 {start} {edge} {fall} {hold-edge-fall} {hold})
rtick tick 0 1meg

* Every output is a function of time alone. A stair index passed through a node lags by a Newton
* iteration and makes the forced point jump within one time step.
.func now() {max(floor((time - start)/hold), -1)}
.func before() {max(now() - 1, -1)}
.func part() {now() < 0 ? 1 : min(1, (time - start - now()*hold)/edge)}
.func point(n) {n < 0 ? 0 : n - points*floor(n/points)}
.func input(n) {n < 0 ? 0 : first + step*(floor(n/points) - levels*floor(n/(points*levels)))}
.func state(n) {n < 0 ? 0 : floor(n/(points*levels))}
* Points sit at half steps, so that none falls on the ramp's wrap
bfraction FRACTION 0 v = -0.5 + (0.5 + point(before()) + (point(now()) - point(before()))*part())/points
bsignal SIGNAL 0 v = input(before()) + (input(now()) - input(before()))*part()
bchop CHOP 0 v = state(before()) + (state(now()) - state(before()))*part()
.ends stairs
