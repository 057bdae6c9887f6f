dc_restore: output offset per uA of error between the dummy current and the mean photocurrent
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

.param iphoto=20u
ipd pdb inp dc {iphoto}

.control
set num_threads=1

* 1 ua more on inp than on inn, in each range at its mean
foreach range 1 0
  alterparam rng=$range
  if $range = 1
    let mean = 20e-6
  else
    let mean = 5e-6
  end
  let more = mean + 1e-6
  alterparam idc=$&mean
  alterparam iphoto=$&mean
  reset
  op
  let balanced = v(outp) - v(outn)
  set balanced = $&balanced
  alterparam iphoto=$&more
  reset
  op
  let slope = (v(outp) - v(outn) - $balanced) * 1e3
  echo "restore_{$range}_mv_per_ua = $&slope"
end
.endc
.end
