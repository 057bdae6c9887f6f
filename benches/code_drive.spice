* tap code driver, sign and magnitude through 1 kohm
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

