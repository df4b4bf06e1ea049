* luzquad trim register load

* mid codes until the trim procedure sets them
.param index_code=16 quad_code=16 phase_code=32 qgain_code=16

* The register resets to the mid codes, so a run at those codes needs no load. A run after trim
* sets trim_load=1, which brings the load sequence below from past the run's end into the supply ramp.
.param trim_load=0

* Shift the four codes in after the reset and load them, all inside the supply ramp: 21 bits, INDEX
* first and each code's top bit first, then a TRIM_SCK edge with TRIM_LD and TRIM_SDI high to load.
* Every edge starts on a corner of the fixture's 200 ns ramp clock and takes 1 ns, as its edges do:
* edges off that grid cost about 36 time points a bit in a run at tt, on it about 15.
* TRIM_SDI changes with the falling edge of TRIM_SCK, 2 ns after its rising edge.
.param trim_start=4.6u trim_bit=200n
.func codebit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
.func trim_time(time) {trim_load ? time : time + 1}
.func trim_change(k) {trim_time(trim_start + (k - 1)*trim_bit + 2n)}

vtrim_sck trim_sck_source 0 pulse(0 {vdd_core} {trim_time(trim_start)} 1n 1n 1n {trim_bit} 22)
vtrim_ld trim_ld_source 0 pwl(0 0 {trim_change(21)} 0 {trim_change(21) + 1n} {vdd_core}
+ {trim_change(22)} {vdd_core} {trim_change(22) + 1n} 0)
vtrim_sdi trim_sdi_source 0 pwl(0 0
+ {trim_change(0)} 0 {trim_change(0) + 1n} {vdd_core*codebit(index_code, 16)}
+ {trim_change(1)} {vdd_core*codebit(index_code, 16)} {trim_change(1) + 1n} {vdd_core*codebit(index_code, 8)}
+ {trim_change(2)} {vdd_core*codebit(index_code, 8)} {trim_change(2) + 1n} {vdd_core*codebit(index_code, 4)}
+ {trim_change(3)} {vdd_core*codebit(index_code, 4)} {trim_change(3) + 1n} {vdd_core*codebit(index_code, 2)}
+ {trim_change(4)} {vdd_core*codebit(index_code, 2)} {trim_change(4) + 1n} {vdd_core*codebit(index_code, 1)}
+ {trim_change(5)} {vdd_core*codebit(index_code, 1)} {trim_change(5) + 1n} {vdd_core*codebit(phase_code, 32)}
+ {trim_change(6)} {vdd_core*codebit(phase_code, 32)} {trim_change(6) + 1n} {vdd_core*codebit(phase_code, 16)}
+ {trim_change(7)} {vdd_core*codebit(phase_code, 16)} {trim_change(7) + 1n} {vdd_core*codebit(phase_code, 8)}
+ {trim_change(8)} {vdd_core*codebit(phase_code, 8)} {trim_change(8) + 1n} {vdd_core*codebit(phase_code, 4)}
+ {trim_change(9)} {vdd_core*codebit(phase_code, 4)} {trim_change(9) + 1n} {vdd_core*codebit(phase_code, 2)}
+ {trim_change(10)} {vdd_core*codebit(phase_code, 2)} {trim_change(10) + 1n} {vdd_core*codebit(phase_code, 1)}
+ {trim_change(11)} {vdd_core*codebit(phase_code, 1)} {trim_change(11) + 1n} {vdd_core*codebit(quad_code, 16)}
+ {trim_change(12)} {vdd_core*codebit(quad_code, 16)} {trim_change(12) + 1n} {vdd_core*codebit(quad_code, 8)}
+ {trim_change(13)} {vdd_core*codebit(quad_code, 8)} {trim_change(13) + 1n} {vdd_core*codebit(quad_code, 4)}
+ {trim_change(14)} {vdd_core*codebit(quad_code, 4)} {trim_change(14) + 1n} {vdd_core*codebit(quad_code, 2)}
+ {trim_change(15)} {vdd_core*codebit(quad_code, 2)} {trim_change(15) + 1n} {vdd_core*codebit(quad_code, 1)}
+ {trim_change(16)} {vdd_core*codebit(quad_code, 1)} {trim_change(16) + 1n} {vdd_core*codebit(qgain_code, 16)}
+ {trim_change(17)} {vdd_core*codebit(qgain_code, 16)} {trim_change(17) + 1n} {vdd_core*codebit(qgain_code, 8)}
+ {trim_change(18)} {vdd_core*codebit(qgain_code, 8)} {trim_change(18) + 1n} {vdd_core*codebit(qgain_code, 4)}
+ {trim_change(19)} {vdd_core*codebit(qgain_code, 4)} {trim_change(19) + 1n} {vdd_core*codebit(qgain_code, 2)}
+ {trim_change(20)} {vdd_core*codebit(qgain_code, 2)} {trim_change(20) + 1n} {vdd_core*codebit(qgain_code, 1)}
+ {trim_change(21)} {vdd_core*codebit(qgain_code, 1)} {trim_change(21) + 1n} {vdd_core}
+ {trim_change(22)} {vdd_core} {trim_change(22) + 1n} 0)

* each line through 50 ohm, as REF
rtrim_sck trim_sck_source trim_sck 50
rtrim_sdi trim_sdi_source trim_sdi 50
rtrim_ld trim_ld_source trim_ld 50
rtrim_sdo trim_sdo 0 1meg
