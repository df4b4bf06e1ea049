luzquad loops: return ratio of each I/V amplifier loop, broken one at a time in the whole core

* luzquad.trimmed loop runs this deck with ngspice's own operating-point search, and where that
* fails (at slow_cold it passes through the unstarted circuit), again with the node voltages at the
* end of benches/loop_start.spice as nodesets.
.include loop_circuit.spice
.param supply_rise=0 loop=1

.control
set wr_singlescale
set wr_vecnames
* Each loop is its own run of the same deck, with its own operating-point search.
foreach loop 1 2 3 4 5 6
  alterparam loop = $loop
  reset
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
.endc
.end
