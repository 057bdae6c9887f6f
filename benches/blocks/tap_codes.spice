* tap codes through 1 kohm: sign s0 to s2, magnitude m0 to m2
.include benches/code_drive.spice

xcode0 t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 code_drive sign={s0} magnitude={m0}
xcode1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 code_drive sign={s1} magnitude={m1}
xcode2 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 code_drive sign={s2} magnitude={m2}
