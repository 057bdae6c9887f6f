eye: prbs7 at 800 Mb/s, 40 uApp through a 250 MHz channel, whole receiver on transistors
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

* transmitter bits, one-pole channel, photodiode current 0 to 40 uA
.include benches/stimulus/prbs7_800.spice
rchannel bits channel 1k
cchannel channel 0 636.6f
gpd pdb inp channel 0 40u

.control
set num_threads=1
set wr_singlescale
save outp outn
alterparam rng=1
alterparam idc=20u
reset
tran 25p 200n
let differential = v(outp) - v(outn)
wrdata eye.txt differential
.endc
.end
