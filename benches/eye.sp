eye at fixed codes: prbs7 at 800 Mb/s, 40 uApp through a 250 MHz channel, whole receiver on transistors
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

.include benches/model/input_prbs_800.spice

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
