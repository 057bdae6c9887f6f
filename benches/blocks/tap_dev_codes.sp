tap gain at every magnitude code, sgn low, 20 mhz
.option num_threads=1

.param m0=0 m1=0 m2=0 s0=0 s1=0 s2=0 a0=0 a1=0 a2=0 vid=0 vac=1 iac=0

* supply, input common mode
vdd vdd 0 {vdd}
vcm vcm 0 {0.815*vdd}

* unit currents, v_d across a copy of r_b
vvd nvd 0 {0.185*vdd}
xrb nvd nrb 0 sky130_fd_pr__res_high_po w=1 l=50
vrb nrb 0 0
fib0 vdd ib0 vrb 1
fib1 vdd ib1 vrb 1
fib2 vdd ib2 vrb 1
fibs vdd ibs vrb 1

* tap inputs
v0p x0p vcm dc {a0*vid/2} ac {a0/2}
e0n x0n vcm x0p vcm -1
v1p x1p vcm dc {a1*vid/2} ac {a1/2}
e1n x1n vcm x1p vcm -1
v2p x2p vcm dc {a2*vid/2} ac {a2/2}
e2n x2n vcm x2p vcm -1

* codes
.include benches/blocks/tap_codes.spice

* taps and summing load as in coife_core
xdecode0 t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5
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
xdecode1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5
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
xdecode2 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5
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
xsum sump sumn outp outn pg pg vdd 0 ibs sum_sf
cwsump sump 0 30f
cwsumn sumn 0 30f

* comparator input
vcmp vc 0 1.2
xlp vc outp vc vc sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xln vc outn vc vc sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
clp outp 0 10f
cln outn 0 10f

.control
set num_threads=1
* counters are made before the first analysis so that they live in the const plot and every later plot sees them
let code = 0
let last = 0
let steps_down = 0
foreach drive 1 0
  alterparam a0=0
  alterparam a1=0
  alterparam a{$drive}=1
  alterparam m0=0
  alterparam m1=0
  let last = 0
  let steps_down = 0
  let code = 0
  while code < 64
    alterparam m{$drive}=$&code
    reset
    ac lin 1 20meg 20meg
    let gain = real(v(sump)-v(sumn))
    echo tap{$drive}_c{$&code}_gain = $&gain
    if gain < last
      let steps_down = steps_down + 1
    end
    let last = gain
    let code = code + 1
  end
  echo tap{$drive}_steps_down = $&steps_down
end
.endc
.end
