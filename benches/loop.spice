luzquad loops: return ratio of each I/V amplifier loop, broken one at a time in the whole core

* luzquad.trimmed loop runs this deck with ngspice's own operating-point search, and where that
* fails (at slow_cold it passes through the unstarted circuit), again with the node voltages at the
* end of benches/loop_start.spice as nodesets.
.include loop_circuit.spice
.param supply_rise=0

.control
set wr_singlescale
set wr_vecnames
* Each loop is its own AC run of the circuit read once: alter opens its breakers and closes the
* others, and each run finds its operating point again. The DC circuit is the same in every run.
foreach loop 1 2 3 4 5 6
  foreach b 1 2 3 4 5 6 7 8
    alter lbreak$b = 1e-9
    alter cbreak$b = 1e-15
  end
  if $loop = 1
    alter lbreak1 = 1e9
    alter cbreak1 = 1
    alter lbreak2 = 1e9
    alter cbreak2 = 1
  end
  if $loop = 2
    alter lbreak3 = 1e9
    alter cbreak3 = 1
    alter lbreak4 = 1e9
    alter cbreak4 = 1
  end
  if $loop = 3
    alter lbreak5 = 1e9
    alter cbreak5 = 1
  end
  if $loop = 4
    alter lbreak6 = 1e9
    alter cbreak6 = 1
  end
  if $loop = 5
    alter lbreak7 = 1e9
    alter cbreak7 = 1
  end
  if $loop = 6
    alter lbreak8 = 1e9
    alter cbreak8 = 1
  end
  ac dec 20 10 1g
  if $loop = 1
    let ratio = -(v(outip)-v(outin))/(v(fbip)-v(fbin))
  end
  if $loop = 2
    let ratio = -(v(outqp)-v(outqn))/(v(fbqp)-v(fbqn))
  end
  if $loop = 3
    let ratio = -v(cmoi)/v(cmii)
  end
  if $loop = 4
    let ratio = -v(cmoq)/v(cmiq)
  end
  if $loop = 5
    let ratio = -v(cms_out)/v(cms_in)
  end
  if $loop = 6
    let ratio = -v(cmc_out)/v(cmc_in)
  end
  let ratio_real = real(ratio)
  let ratio_imag = imag(ratio)
  wrdata loop_$loop ratio_real ratio_imag
end
rusage all
.endc
.end
