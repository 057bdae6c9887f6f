delay_ac: delay of both tap spacings at 20 MHz for every bank code, with the line in the receiver
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice
.options klu noopiter

ipd pdb inp dc {idc} ac 1

.control
set num_threads=1
save xdut.xcore.x0p xdut.xcore.x0n xdut.xcore.x1p xdut.xcore.x1n xdut.xcore.x2p xdut.xcore.x2n
* the bank drivers are sources, so the codes are stepped by alter and the netlist is read once
let code = 0
while code < 8
  let level2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let level1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let level0 = supply * (code - 2 * floor(code / 2))
  alter vbank2 dc = $&level2
  alter vbank1 dc = $&level1
  alter vbank0 dc = $&level0
  ac lin 1 20meg 20meg
  let x0 = v(xdut.xcore.x0p) - v(xdut.xcore.x0n)
  let x1 = v(xdut.xcore.x1p) - v(xdut.xcore.x1n)
  let x2 = v(xdut.xcore.x2p) - v(xdut.xcore.x2n)
  let first = -cph(x1 / x0) / (2 * pi * 20e6) * 1e9
  let second = -cph(x2 / x1) / (2 * pi * 20e6) * 1e9
  let gain_first = db(x1 / x0)
  echo "delay_code{$&code}_ns = $&first"
  echo "delay12_code{$&code}_ns = $&second"
  echo "gain01_code{$&code}_db = $&gain_first"
  let code = code + 1
end
.endc
.end
