delay_line_ac: tap spacings of the delay line alone at 20 MHz for every bank code
.include cells/delay_line.spice
.include cells/tap.spice
.include cells/tap_half.spice
.include cells/tap_decode.spice
.include benches/code_drive.spice
.options klu noopiter

.param vd={0.185*vdd}
vdd vdd 0 {vdd}
.csparam supply={vdd}

* unit currents, v_d across a copy of r_b
vrb rb 0 {vd}
xrb rb 0 0 sky130_fd_pr__res_high_po w=1 l=50
fib ib 0 vrb 1
fib0 ib0 0 vrb 1
fib1 ib1 0 vrb 1
fib2 ib2 0 vrb 1

* post-amplifier output: resistor loads to vdd and a pair current of v_d/330 a side
rpa_p vdd x0p 330
rpa_n vdd x0n 330
ipa_p x0p 0 dc {vd/330} ac 0.5m
ipa_n x0n 0 dc {vd/330} ac 0.5m 180

* codes through 1 kohm
vbank2 c2 0 {vdd * bit(bank_code, 2)}
vbank1 c1 0 {vdd * bit(bank_code, 1)}
vbank0 c0 0 {vdd * bit(bank_code, 0)}
rbank2 c2 bank_2 1k
rbank1 c1 bank_1 1k
rbank0 c0 bank_0 1k
vtrim4 d4 0 {vdd}
rtrim4 d4 trim_4 1k
rtrim3 0 trim_3 1k
rtrim2 0 trim_2 1k
rtrim1 0 trim_1 1k
rtrim0 0 trim_0 1k

xline x0p x0n x1p x1n x2p x2n bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 vdd 0 ib delay_line

* tap inputs at their codes, outputs held at the sum node level
vkcode0 kc0 0 {tap0_code}
vkcode1 kc1 0 {tap1_code}
vkcode2 kc2 0 {tap2_code}
xcode0 kc0 k0_6 k0_5 k0_4 k0_3 k0_2 k0_1 k0_0 code_drive
xcode1 kc1 k1_6 k1_5 k1_4 k1_3 k1_2 k1_1 k1_0 code_drive
xcode2 kc2 k2_6 k2_5 k2_4 k2_3 k2_2 k2_1 k2_0 code_drive
xdecode0 k0_6 k0_5 k0_4 k0_3 k0_2 k0_1 k0_0 dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5
+ dac0_keep_a_s4 dac0_keep_a_s3 dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1
+ dac0_keep_a_0 dac0_keep_b_s7 dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3
+ dac0_keep_b_s2 dac0_keep_b_s1 dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7
+ dac0_move_a_s6 dac0_move_a_s5 dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1
+ dac0_move_a_2 dac0_move_a_1 dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5
+ dac0_move_b_s4 dac0_move_b_s3 dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1
+ dac0_move_b_0 vdd 0 tap_decode
xtap0 x0p x0n sump sumn dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5 dac0_keep_a_s4
+ dac0_keep_a_s3 dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1 dac0_keep_a_0
+ dac0_keep_b_s7 dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3 dac0_keep_b_s2
+ dac0_keep_b_s1 dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7 dac0_move_a_s6
+ dac0_move_a_s5 dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1 dac0_move_a_2
+ dac0_move_a_1 dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5 dac0_move_b_s4
+ dac0_move_b_s3 dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1 dac0_move_b_0 vdd 0
+ ib0 tap_half
xdecode1 k1_6 k1_5 k1_4 k1_3 k1_2 k1_1 k1_0 dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5
+ dac1_keep_a_s4 dac1_keep_a_s3 dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1
+ dac1_keep_a_0 dac1_keep_b_s7 dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3
+ dac1_keep_b_s2 dac1_keep_b_s1 dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7
+ dac1_move_a_s6 dac1_move_a_s5 dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1
+ dac1_move_a_2 dac1_move_a_1 dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5
+ dac1_move_b_s4 dac1_move_b_s3 dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1
+ dac1_move_b_0 vdd 0 tap_decode
xtap1 x1p x1n sump sumn dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5 dac1_keep_a_s4
+ dac1_keep_a_s3 dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1 dac1_keep_a_0
+ dac1_keep_b_s7 dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3 dac1_keep_b_s2
+ dac1_keep_b_s1 dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7 dac1_move_a_s6
+ dac1_move_a_s5 dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1 dac1_move_a_2
+ dac1_move_a_1 dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5 dac1_move_b_s4
+ dac1_move_b_s3 dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1 dac1_move_b_0 vdd 0
+ ib1 tap
xdecode2 k2_6 k2_5 k2_4 k2_3 k2_2 k2_1 k2_0 dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5
+ dac2_keep_a_s4 dac2_keep_a_s3 dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1
+ dac2_keep_a_0 dac2_keep_b_s7 dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3
+ dac2_keep_b_s2 dac2_keep_b_s1 dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7
+ dac2_move_a_s6 dac2_move_a_s5 dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1
+ dac2_move_a_2 dac2_move_a_1 dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5
+ dac2_move_b_s4 dac2_move_b_s3 dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1
+ dac2_move_b_0 vdd 0 tap_decode
xtap2 x2p x2n sump sumn dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5 dac2_keep_a_s4
+ dac2_keep_a_s3 dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1 dac2_keep_a_0
+ dac2_keep_b_s7 dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3 dac2_keep_b_s2
+ dac2_keep_b_s1 dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7 dac2_move_a_s6
+ dac2_move_a_s5 dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1 dac2_move_a_2
+ dac2_move_a_1 dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5 dac2_move_b_s4
+ dac2_move_b_s3 dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1 dac2_move_b_0 vdd 0
+ ib2 tap_half
vsump sump 0 {vdd - vd}
vsumn sumn 0 {vdd - vd}

* tap feeds, as estimated in coife_core
cwx0p x0p 0 15f
cwx0n x0n 0 15f
cwx1p x1p 0 25f
cwx1n x1n 0 25f
cwx2p x2p 0 25f
cwx2n x2n 0 25f

.control
set num_threads=1
save x0p x0n x1p x1n x2p x2n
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
  let x0 = v(x0p) - v(x0n)
  let x1 = v(x1p) - v(x1n)
  let x2 = v(x2p) - v(x2n)
  let first = -cph(x1 / x0) / (2 * pi * 20e6) * 1e9
  let second = -cph(x2 / x1) / (2 * pi * 20e6) * 1e9
  let gain_first = db(x1 / x0)
  let gain_second = db(x2 / x1)
  echo "delay_code{$&code}_ns = $&first"
  echo "delay12_code{$&code}_ns = $&second"
  echo "gain01_code{$&code}_db = $&gain_first"
  echo "gain12_code{$&code}_db = $&gain_second"
  let code = code + 1
end
.endc
.end
