* tap codes through 1 kohm: sign s0 to s2, magnitude m0 to m2, as the value of a code source each
.include benches/code_drive.spice

vtcode0 tcode0 0 {s0 > 0.5 ? -m0 : m0}
vtcode1 tcode1 0 {s1 > 0.5 ? -m1 : m1}
vtcode2 tcode2 0 {s2 > 0.5 ? -m2 : m2}
xcode0 tcode0 t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 code_drive
xcode1 tcode1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 code_drive
xcode2 tcode2 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 code_drive
