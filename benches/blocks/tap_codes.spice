* tap codes through 1 kohm: sign s0 to s2, magnitude m0 to m2
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

.subckt code_drive b6 b5 b4 b3 b2 b1 b0 params: sign=0 magnitude=0
vs s6 0 {vdd*sign}
v5 s5 0 {vdd*bit(magnitude, 5)}
v4 s4 0 {vdd*bit(magnitude, 4)}
v3 s3 0 {vdd*bit(magnitude, 3)}
v2 s2 0 {vdd*bit(magnitude, 2)}
v1 s1 0 {vdd*bit(magnitude, 1)}
v0 s0 0 {vdd*bit(magnitude, 0)}
r6 s6 b6 1k
r5 s5 b5 1k
r4 s4 b4 1k
r3 s3 b3 1k
r2 s2 b2 1k
r1 s1 b1 1k
r0 s0 b0 1k
.ends

xcode0 t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 code_drive sign={s0} magnitude={m0}
xcode1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 code_drive sign={s1} magnitude={m1}
xcode2 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 code_drive sign={s2} magnitude={m2}
