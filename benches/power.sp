power: supply power of the idle receiver in both ranges
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice
.options klu noopiter

ipd pdb inp dc {idc}

.control
set num_threads=1
save vdd#branch

* 800 mb/s range
alterparam rng=1
alterparam idc=20u
reset
tran 50p 40n
meas tran current avg i(vdd) from=20n to=40n
let power_mw = -current * supply * 1e3
echo "power_mw = $&power_mw"

* 200 mb/s range
alterparam rng=0
alterparam idc=5u
reset
tran 50p 40n
meas tran current avg i(vdd) from=20n to=40n
let power_mw = -current * supply * 1e3
echo "power_mw = $&power_mw"
.endc
.end
