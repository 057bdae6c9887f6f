noise: input-referred noise of the receiver, 1 to 600 MHz, 800 Mb/s range and codes
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

ipd pdb inp dc {idc} ac 1

.control
set num_threads=1

* to the output, the judged figure
noise v(outp, outn) ipd dec 40 1meg 600meg
setplot noise2
let inoise_na = inoise_total * 1e9
echo "inoise_na = $&inoise_na"
wrdata inoise_density.txt noise1.inoise_spectrum

* to x0, x1 and the sum node, for the budget
noise v(xdut.xcore.x0p, xdut.xcore.x0n) ipd dec 40 1meg 600meg
setplot noise4
let inoise_x0_na = inoise_total * 1e9
echo "inoise_x0_na = $&inoise_x0_na"
noise v(xdut.xcore.x1p, xdut.xcore.x1n) ipd dec 40 1meg 600meg
setplot noise6
let inoise_x1_na = inoise_total * 1e9
echo "inoise_x1_na = $&inoise_x1_na"
noise v(xdut.xcore.sump, xdut.xcore.sumn) ipd dec 40 1meg 600meg
setplot noise8
let inoise_sum_na = inoise_total * 1e9
echo "inoise_sum_na = $&inoise_sum_na"

* share of the stages after x0, referred to the input
let inoise_after_x0_na = sqrt(noise2.inoise_total^2 - noise4.inoise_total^2) * 1e9
echo "inoise_after_x0_na = $&inoise_after_x0_na"
.endc
.end
