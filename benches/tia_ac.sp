tia_ac: transimpedance and bandwidth of the input stage in both ranges
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice
.options klu noopiter

* photocurrent at its mean, ac into inp
ipd pdb inp dc {idc} ac 1

.control
set num_threads=1
save xdut.x0d xdut.x0s

* 800 mb/s range
alterparam rng=1
alterparam idc=20u
reset
ac dec 50 1meg 10g
let zt = db(v(xdut.x0d) - v(xdut.x0s))
meas ac zt800 find zt at=10meg
wrdata zt800.txt zt
let edge = zt800 - 3
meas ac bw800 when zt=edge fall=1
let bw800_mhz = bw800 / 1e6
echo "zt800_db = $&zt800"
echo "bw800_mhz = $&bw800_mhz"

* 200 mb/s range
alterparam rng=0
alterparam idc=5u
reset
ac dec 50 1meg 10g
let zt = db(v(xdut.x0d) - v(xdut.x0s))
meas ac zt200 find zt at=10meg
wrdata zt200.txt zt
let edge = zt200 - 3
meas ac bw200 when zt=edge fall=1
let bw200_mhz = bw200 / 1e6
echo "zt200_db = $&zt200"
echo "bw200_mhz = $&bw200_mhz"
.endc
.end
