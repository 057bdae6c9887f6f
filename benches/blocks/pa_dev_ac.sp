pa gain and bandwidth in the receiver, loaded by apc1, tap0 and wiring
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice

ipd pdb inp dc {idc} ac 1

.control
set num_threads=1
save xdut.xcore.x0p xdut.xcore.x0n xdut.xcore.x0r xdut.x0s vdd
ac dec 50 1meg 20g
let gain = db((v(xdut.xcore.x0p) - v(xdut.xcore.x0n)) / (v(xdut.xcore.x0r) - v(xdut.x0s)))
meas ac pa_gain_db find gain at=10meg
let edge = pa_gain_db - 3
meas ac pa_bw when gain=edge fall=1
let pa_bw_ghz = pa_bw / 1e9
echo "pa_bw_ghz = $&pa_bw_ghz"

op

let drop_mv = (v(vdd) - (v(xdut.xcore.x0p) + v(xdut.xcore.x0n)) / 2) * 1e3
let offset_mv = (v(xdut.xcore.x0p) - v(xdut.xcore.x0n)) * 1e3
echo "pa_drop_mv = $&drop_mv"
echo "pa_offset_mv = $&offset_mv"
.endc
.end
