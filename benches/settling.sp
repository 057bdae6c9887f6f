settling: output after a supply ramp, a change of range and a step of the mean photocurrent
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

ipd pdb inp dc {idc}

.control
set num_threads=1
set wr_singlescale
save outp outn
let volts = supply
set supply_volts = $&volts

* supply ramp from zero, ending at 1 us, with both inputs at the mean
foreach range 1 0
  alterparam supply_start=0
  alterparam rng=$range
  if $range = 1
    alterparam idc=20u
  else
    alterparam idc=5u
  end
  reset
  tran 5n 60u 0 20n
  let out = v(outp) - v(outn)
  wrdata ramp_{$range}.txt out
end
alterparam supply_start=$supply_volts

* change of range at 2 us, 5 ua on both inputs; the codes stay those of the first range
alterparam idc=5u
alterparam rng=1
reset
alter @vrng[pwl] = [ 0 $supply_volts 2u $supply_volts 2.01u 0 ]
tran 5n 60u 0 20n
let out = v(outp) - v(outn)
wrdata range_1to0.txt out
alterparam rng=0
reset
alter @vrng[pwl] = [ 0 0 2u 0 2.01u $supply_volts ]
tran 5n 60u 0 20n
let out = v(outp) - v(outn)
wrdata range_0to1.txt out

* mean photocurrent halved at 2 us on both inputs, as the restore follows it
foreach range 1 0
  alterparam rng=$range
  if $range = 1
    set mean = 20e-6
    set half = 10e-6
  else
    set mean = 5e-6
    set half = 2.5e-6
  end
  alterparam idc=$mean
  reset
  alter @ipd[pwl] = [ 0 $mean 2u $mean 2.1u $half ]
  alter @idum[pwl] = [ 0 $mean 2u $mean 2.1u $half ]
  tran 5n 60u 0 20n
  let out = v(outp) - v(outn)
  wrdata step_{$range}.txt out
end
.endc
.end
