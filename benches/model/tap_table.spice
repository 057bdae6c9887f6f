* tap transconductance table: bias, the three taps and the summing load with its comparator load
vdd vdd 0 {vdd}
xbias vdd 0 ib_tia ib_pa ib_dl ib_tap0 ib_tap1 ib_tap2 ib_sum ref ref bias
vtia ib_tia 0 0
vpa ib_pa 0 0
vdl ib_dl 0 0

* inputs at the tap common mode, through the output resistance of a delay cell
vcm cm 0 {0.815 * vdd}
v0p s0p cm dc 0 ac 0.5
v0n s0n cm dc 0 ac 0.5 180
v1p s1p cm dc 0 ac 0.5
v1n s1n cm dc 0 ac 0.5 180
v2p s2p cm dc 0 ac 0.5
v2n s2n cm dc 0 ac 0.5 180
r0p s0p x0p 330
r0n s0n x0n 330
r1p s1p x1p 330
r1n s1n x1n 330
r2p s2p x2p 330
r2n s2n x2n 330

* code of the three taps at node code, which the testbench drives (model/taps.py): the sign bit
* and the magnitude bits of the rounded code, through 1 kohm. The three taps step through the
* same code, so one decoder drives all three: its outputs load only gates and sit at the rails,
* as the decoder beside each tap in coife_core does, and two decoders fewer halve the cost of
* an operating point
bc_6 sc_6 0 v={vdd} * (v(code) < -0.5 ? 1 : 0)
bc_5 sc_5 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 32) - 2 * floor((abs(v(code)) + 0.5) / 64))
bc_4 sc_4 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 16) - 2 * floor((abs(v(code)) + 0.5) / 32))
bc_3 sc_3 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 8) - 2 * floor((abs(v(code)) + 0.5) / 16))
bc_2 sc_2 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 4) - 2 * floor((abs(v(code)) + 0.5) / 8))
bc_1 sc_1 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 2) - 2 * floor((abs(v(code)) + 0.5) / 4))
bc_0 sc_0 0 v={vdd} * (floor((abs(v(code)) + 0.5) / 1) - 2 * floor((abs(v(code)) + 0.5) / 2))
rc_6 sc_6 c_6 1k
rc_5 sc_5 c_5 1k
rc_4 sc_4 c_4 1k
rc_3 sc_3 c_3 1k
rc_2 sc_2 c_2 1k
rc_1 sc_1 c_1 1k
rc_0 sc_0 c_0 1k

* decoder, taps and summing load as in coife_core, each tap's output current through its own ammeters
xdecode c_6 c_5 c_4 c_3 c_2 c_1 c_0 dac_keep_a_s7 dac_keep_a_s6 dac_keep_a_s5
+ dac_keep_a_s4 dac_keep_a_s3 dac_keep_a_s2 dac_keep_a_s1 dac_keep_a_2 dac_keep_a_1
+ dac_keep_a_0 dac_keep_b_s7 dac_keep_b_s6 dac_keep_b_s5 dac_keep_b_s4 dac_keep_b_s3
+ dac_keep_b_s2 dac_keep_b_s1 dac_keep_b_2 dac_keep_b_1 dac_keep_b_0 dac_move_a_s7
+ dac_move_a_s6 dac_move_a_s5 dac_move_a_s4 dac_move_a_s3 dac_move_a_s2 dac_move_a_s1
+ dac_move_a_2 dac_move_a_1 dac_move_a_0 dac_move_b_s7 dac_move_b_s6 dac_move_b_s5
+ dac_move_b_s4 dac_move_b_s3 dac_move_b_s2 dac_move_b_s1 dac_move_b_2 dac_move_b_1
+ dac_move_b_0 vdd 0 tap_decode
xtap0 x0p x0n o0p o0n dac_keep_a_s7 dac_keep_a_s6 dac_keep_a_s5 dac_keep_a_s4 dac_keep_a_s3
+ dac_keep_a_s2 dac_keep_a_s1 dac_keep_a_2 dac_keep_a_1 dac_keep_a_0 dac_keep_b_s7
+ dac_keep_b_s6 dac_keep_b_s5 dac_keep_b_s4 dac_keep_b_s3 dac_keep_b_s2 dac_keep_b_s1
+ dac_keep_b_2 dac_keep_b_1 dac_keep_b_0 dac_move_a_s7 dac_move_a_s6 dac_move_a_s5
+ dac_move_a_s4 dac_move_a_s3 dac_move_a_s2 dac_move_a_s1 dac_move_a_2 dac_move_a_1
+ dac_move_a_0 dac_move_b_s7 dac_move_b_s6 dac_move_b_s5 dac_move_b_s4 dac_move_b_s3
+ dac_move_b_s2 dac_move_b_s1 dac_move_b_2 dac_move_b_1 dac_move_b_0 vdd 0 ib_tap0 tap_half
xtap1 x1p x1n o1p o1n dac_keep_a_s7 dac_keep_a_s6 dac_keep_a_s5 dac_keep_a_s4 dac_keep_a_s3
+ dac_keep_a_s2 dac_keep_a_s1 dac_keep_a_2 dac_keep_a_1 dac_keep_a_0 dac_keep_b_s7
+ dac_keep_b_s6 dac_keep_b_s5 dac_keep_b_s4 dac_keep_b_s3 dac_keep_b_s2 dac_keep_b_s1
+ dac_keep_b_2 dac_keep_b_1 dac_keep_b_0 dac_move_a_s7 dac_move_a_s6 dac_move_a_s5
+ dac_move_a_s4 dac_move_a_s3 dac_move_a_s2 dac_move_a_s1 dac_move_a_2 dac_move_a_1
+ dac_move_a_0 dac_move_b_s7 dac_move_b_s6 dac_move_b_s5 dac_move_b_s4 dac_move_b_s3
+ dac_move_b_s2 dac_move_b_s1 dac_move_b_2 dac_move_b_1 dac_move_b_0 vdd 0 ib_tap1 tap
xtap2 x2p x2n o2p o2n dac_keep_a_s7 dac_keep_a_s6 dac_keep_a_s5 dac_keep_a_s4 dac_keep_a_s3
+ dac_keep_a_s2 dac_keep_a_s1 dac_keep_a_2 dac_keep_a_1 dac_keep_a_0 dac_keep_b_s7
+ dac_keep_b_s6 dac_keep_b_s5 dac_keep_b_s4 dac_keep_b_s3 dac_keep_b_s2 dac_keep_b_s1
+ dac_keep_b_2 dac_keep_b_1 dac_keep_b_0 dac_move_a_s7 dac_move_a_s6 dac_move_a_s5
+ dac_move_a_s4 dac_move_a_s3 dac_move_a_s2 dac_move_a_s1 dac_move_a_2 dac_move_a_1
+ dac_move_a_0 dac_move_b_s7 dac_move_b_s6 dac_move_b_s5 dac_move_b_s4 dac_move_b_s3
+ dac_move_b_s2 dac_move_b_s1 dac_move_b_2 dac_move_b_1 dac_move_b_0 vdd 0 ib_tap2 tap_half
vm0p o0p sump 0
vm0n o0n sumn 0
vm1p o1p sump 0
vm1n o1n sumn 0
vm2p o2p sump 0
vm2n o2n sumn 0
xsum sump sumn outp outn pg pg vdd 0 ib_sum sum_sf
cwsump sump 0 30f
cwsumn sumn 0 30f

* comparator input pair and wire
icmp vdd cmp_tail 40u
xcmpp 0 outp cmp_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmpn 0 outn cmp_tail vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cwoutp outp 0 10f
cwoutn outn 0 10f
