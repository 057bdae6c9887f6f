eye_200: prbs7 at 200 Mb/s, 10 uApp through a 250 MHz channel, only tap1 running, whole receiver on transistors
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

* transmitter bits, one-pole channel, photodiode current 0 to 10 uA
.include benches/stimulus/prbs7_200.spice
rchannel bits channel 1k
cchannel channel 0 636.6f
gpd pdb inp channel 0 10u

.control
set num_threads=1
set wr_singlescale
save outp outn
alterparam rng=0
alterparam idc=5u
reset
tran 100p 675n
let differential = v(outp) - v(outn)
wrdata eye.txt differential
.endc
.end
