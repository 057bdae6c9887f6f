noise contributions of every device at the output, 800 Mb/s range, bias and loop devices included
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

ipd pdb inp dc {idc} ac 1

.control
set num_threads=1
noise v(outp, outn) ipd dec 40 1meg 600meg 1
setplot noise2
print inoise_total onoise_total
print all > noise_all.txt
.endc
.end
