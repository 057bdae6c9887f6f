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

* codes through 1 kohm
vc0_6 k0_6 0 {vdd*s0}
rc0_6 k0_6 t0_6 1k
vc0_5 k0_5 0 {vdd*(floor(m0/32) - 2*floor(m0/64))}
rc0_5 k0_5 t0_5 1k
vc0_4 k0_4 0 {vdd*(floor(m0/16) - 2*floor(m0/32))}
rc0_4 k0_4 t0_4 1k
vc0_3 k0_3 0 {vdd*(floor(m0/8) - 2*floor(m0/16))}
rc0_3 k0_3 t0_3 1k
vc0_2 k0_2 0 {vdd*(floor(m0/4) - 2*floor(m0/8))}
rc0_2 k0_2 t0_2 1k
vc0_1 k0_1 0 {vdd*(floor(m0/2) - 2*floor(m0/4))}
rc0_1 k0_1 t0_1 1k
vc0_0 k0_0 0 {vdd*(floor(m0/1) - 2*floor(m0/2))}
rc0_0 k0_0 t0_0 1k
vc1_6 k1_6 0 {vdd*s1}
rc1_6 k1_6 t1_6 1k
vc1_5 k1_5 0 {vdd*(floor(m1/32) - 2*floor(m1/64))}
rc1_5 k1_5 t1_5 1k
vc1_4 k1_4 0 {vdd*(floor(m1/16) - 2*floor(m1/32))}
rc1_4 k1_4 t1_4 1k
vc1_3 k1_3 0 {vdd*(floor(m1/8) - 2*floor(m1/16))}
rc1_3 k1_3 t1_3 1k
vc1_2 k1_2 0 {vdd*(floor(m1/4) - 2*floor(m1/8))}
rc1_2 k1_2 t1_2 1k
vc1_1 k1_1 0 {vdd*(floor(m1/2) - 2*floor(m1/4))}
rc1_1 k1_1 t1_1 1k
vc1_0 k1_0 0 {vdd*(floor(m1/1) - 2*floor(m1/2))}
rc1_0 k1_0 t1_0 1k
vc2_6 k2_6 0 {vdd*s2}
rc2_6 k2_6 t2_6 1k
vc2_5 k2_5 0 {vdd*(floor(m2/32) - 2*floor(m2/64))}
rc2_5 k2_5 t2_5 1k
vc2_4 k2_4 0 {vdd*(floor(m2/16) - 2*floor(m2/32))}
rc2_4 k2_4 t2_4 1k
vc2_3 k2_3 0 {vdd*(floor(m2/8) - 2*floor(m2/16))}
rc2_3 k2_3 t2_3 1k
vc2_2 k2_2 0 {vdd*(floor(m2/4) - 2*floor(m2/8))}
rc2_2 k2_2 t2_2 1k
vc2_1 k2_1 0 {vdd*(floor(m2/2) - 2*floor(m2/4))}
rc2_1 k2_1 t2_1 1k
vc2_0 k2_0 0 {vdd*(floor(m2/1) - 2*floor(m2/2))}
rc2_0 k2_0 t2_0 1k

* taps and summing load as in coife_core
xtap0 x0p x0n sump sumn t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 vdd 0 ib0 tap_half
xtap1 x1p x1n sump sumn t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 vdd 0 ib1 tap
xtap2 x2p x2n sump sumn t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 vdd 0 ib2 tap_half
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
foreach drive 1 0
  alterparam a0=0
  alterparam a1=0
  alterparam a{$drive}=1
  alterparam m0=0
  alterparam m1=0
  let last = 0
  let steps_down = 0
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
    alterparam m{$drive}=$code
    reset
    ac lin 1 20meg 20meg
    let gain = real(v(sump)-v(sumn))
    echo tap{$drive}_c{$code}_gain = $&gain
    if gain < last
      let steps_down = steps_down + 1
    end
    let last = gain
  end
  echo tap{$drive}_steps_down = $&steps_down
end
.endc
.end
