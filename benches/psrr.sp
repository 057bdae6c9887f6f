psrr: differential output per volt on the supply, 1 MHz to 1 GHz, both ranges, photodiode cathode following the supply and quiet
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice
.options klu noopiter

* photocurrent at its mean
ipd pdb inp dc {idc}

.control
set num_threads=1
set wr_singlescale
save outp outn xdut.xcore.x0p xdut.xcore.x0n xdut.x0s xdut.xcore.x0r

* both ranges at the mean input
let range = 1
while range >= 0
  alterparam rng = $&range
  if range > 0
    alterparam idc = 20u
  else
    alterparam idc = 5u
  end
  reset

  * ripple on the fixture's supply alone, the comparator supply and the code drivers stay quiet.
  * reset drops every alter, so the sources are set after it.
  alter vdd ac = 1

  * cathode ac-referenced to the supply, the judged case
  alter vpdb ac = 1
  ac dec 50 1meg 1g
  let gain = db(v(outp) - v(outn))
  let gain_x0 = db(v(xdut.xcore.x0p) - v(xdut.xcore.x0n))
  let gain_pa_in = db(v(xdut.x0s) - v(xdut.xcore.x0r))
  let psrr_db = vecmax(gain)
  let psrr_x0_db = vecmax(gain_x0)
  let psrr_pa_in_db = vecmax(gain_pa_in)
  echo "psrr_db = $&psrr_db"
  echo "psrr_x0_db = $&psrr_x0_db"
  echo "# rng $&range, pa input x0s - x0r at most $&psrr_pa_in_db dB"
  wrdata psrr_{$&range}.txt gain

  * quiet cathode, reported
  alter vpdb ac = 0
  ac dec 50 1meg 1g
  let gain = db(v(outp) - v(outn))
  let psrr_quiet_db = vecmax(gain)
  echo "psrr_quiet_db = $&psrr_quiet_db"
  wrdata psrr_quiet_{$&range}.txt gain

  let range = range - 1
end
.endc
.end
