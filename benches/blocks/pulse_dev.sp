pulse response of each tap alone, one 1.25 ns bit of +20 uA on a 20 uA mean
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

* one bit through the 250 MHz channel
vbit bit 0 pwl(0 0 5n 0 5.1n 1 6.25n 1 6.35n 0)
rchannel bit channel 1k
cchannel channel 0 636.6f
gpd pdb inp channel 0 20u
ipd pdb inp dc 20u

.control
set num_threads=1
set wr_singlescale
save outp outn
foreach tap 0 1 2
  alterparam tap0_code = 0
  alterparam tap1_code = 0
  alterparam tap2_code = 0
  alterparam tap{$tap}_code = 63
  reset
  tran 25p 25n
  let response = v(outp) - v(outn)
  let peak_mv = (maximum(response) - response[0]) * 1e3
  echo "pulse{$tap}_peak_mv = $&peak_mv"
  wrdata pulse_{$tap}.txt response
end
.endc
.end
