* tap code driver: the sign bit and the magnitude bits of the rounded signed code at node
* code, through 1 kohm
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}

.subckt code_drive code b6 b5 b4 b3 b2 b1 b0
bs s6 0 v={vdd} * (v(code) < -0.5 ? 1 : 0)
b5 s5 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 32) - 2 * floor((abs(v(code)) + 0.5) / 64))
b4 s4 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 16) - 2 * floor((abs(v(code)) + 0.5) / 32))
b3 s3 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 8) - 2 * floor((abs(v(code)) + 0.5) / 16))
b2 s2 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 4) - 2 * floor((abs(v(code)) + 0.5) / 8))
b1 s1 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 2) - 2 * floor((abs(v(code)) + 0.5) / 4))
b0 s0 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 1) - 2 * floor((abs(v(code)) + 0.5) / 2))
r6 s6 b6 1k
r5 s5 b5 1k
r4 s4 b4 1k
r3 s3 b3 1k
r2 s2 b2 1k
r1 s1 b1 1k
r0 s0 b0 1k
.ends
