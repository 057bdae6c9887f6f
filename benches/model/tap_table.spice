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

* code bits through 1 kohm, set by alter
vc0_6 sc0_6 0 0
vc0_5 sc0_5 0 0
vc0_4 sc0_4 0 0
vc0_3 sc0_3 0 0
vc0_2 sc0_2 0 0
vc0_1 sc0_1 0 0
vc0_0 sc0_0 0 0
vc1_6 sc1_6 0 0
vc1_5 sc1_5 0 0
vc1_4 sc1_4 0 0
vc1_3 sc1_3 0 0
vc1_2 sc1_2 0 0
vc1_1 sc1_1 0 0
vc1_0 sc1_0 0 0
vc2_6 sc2_6 0 0
vc2_5 sc2_5 0 0
vc2_4 sc2_4 0 0
vc2_3 sc2_3 0 0
vc2_2 sc2_2 0 0
vc2_1 sc2_1 0 0
vc2_0 sc2_0 0 0
rc0_6 sc0_6 c0_6 1k
rc0_5 sc0_5 c0_5 1k
rc0_4 sc0_4 c0_4 1k
rc0_3 sc0_3 c0_3 1k
rc0_2 sc0_2 c0_2 1k
rc0_1 sc0_1 c0_1 1k
rc0_0 sc0_0 c0_0 1k
rc1_6 sc1_6 c1_6 1k
rc1_5 sc1_5 c1_5 1k
rc1_4 sc1_4 c1_4 1k
rc1_3 sc1_3 c1_3 1k
rc1_2 sc1_2 c1_2 1k
rc1_1 sc1_1 c1_1 1k
rc1_0 sc1_0 c1_0 1k
rc2_6 sc2_6 c2_6 1k
rc2_5 sc2_5 c2_5 1k
rc2_4 sc2_4 c2_4 1k
rc2_3 sc2_3 c2_3 1k
rc2_2 sc2_2 c2_2 1k
rc2_1 sc2_1 c2_1 1k
rc2_0 sc2_0 c2_0 1k

* taps and summing load as in coife_core, each tap's output current through its own ammeters
xdecode0 c0_6 c0_5 c0_4 c0_3 c0_2 c0_1 c0_0 dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5
+ dac0_keep_a_s4 dac0_keep_a_s3 dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1
+ dac0_keep_a_0 dac0_keep_b_s7 dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3
+ dac0_keep_b_s2 dac0_keep_b_s1 dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7
+ dac0_move_a_s6 dac0_move_a_s5 dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1
+ dac0_move_a_2 dac0_move_a_1 dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5
+ dac0_move_b_s4 dac0_move_b_s3 dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1
+ dac0_move_b_0 vdd 0 tap_decode
xtap0 x0p x0n o0p o0n dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5 dac0_keep_a_s4 dac0_keep_a_s3
+ dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1 dac0_keep_a_0 dac0_keep_b_s7
+ dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3 dac0_keep_b_s2 dac0_keep_b_s1
+ dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7 dac0_move_a_s6 dac0_move_a_s5
+ dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1 dac0_move_a_2 dac0_move_a_1
+ dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5 dac0_move_b_s4 dac0_move_b_s3
+ dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1 dac0_move_b_0 vdd 0 ib_tap0 tap_half
xdecode1 c1_6 c1_5 c1_4 c1_3 c1_2 c1_1 c1_0 dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5
+ dac1_keep_a_s4 dac1_keep_a_s3 dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1
+ dac1_keep_a_0 dac1_keep_b_s7 dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3
+ dac1_keep_b_s2 dac1_keep_b_s1 dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7
+ dac1_move_a_s6 dac1_move_a_s5 dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1
+ dac1_move_a_2 dac1_move_a_1 dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5
+ dac1_move_b_s4 dac1_move_b_s3 dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1
+ dac1_move_b_0 vdd 0 tap_decode
xtap1 x1p x1n o1p o1n dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5 dac1_keep_a_s4 dac1_keep_a_s3
+ dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1 dac1_keep_a_0 dac1_keep_b_s7
+ dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3 dac1_keep_b_s2 dac1_keep_b_s1
+ dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7 dac1_move_a_s6 dac1_move_a_s5
+ dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1 dac1_move_a_2 dac1_move_a_1
+ dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5 dac1_move_b_s4 dac1_move_b_s3
+ dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1 dac1_move_b_0 vdd 0 ib_tap1 tap
xdecode2 c2_6 c2_5 c2_4 c2_3 c2_2 c2_1 c2_0 dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5
+ dac2_keep_a_s4 dac2_keep_a_s3 dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1
+ dac2_keep_a_0 dac2_keep_b_s7 dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3
+ dac2_keep_b_s2 dac2_keep_b_s1 dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7
+ dac2_move_a_s6 dac2_move_a_s5 dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1
+ dac2_move_a_2 dac2_move_a_1 dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5
+ dac2_move_b_s4 dac2_move_b_s3 dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1
+ dac2_move_b_0 vdd 0 tap_decode
xtap2 x2p x2n o2p o2n dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5 dac2_keep_a_s4 dac2_keep_a_s3
+ dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1 dac2_keep_a_0 dac2_keep_b_s7
+ dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3 dac2_keep_b_s2 dac2_keep_b_s1
+ dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7 dac2_move_a_s6 dac2_move_a_s5
+ dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1 dac2_move_a_2 dac2_move_a_1
+ dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5 dac2_move_b_s4 dac2_move_b_s3
+ dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1 dac2_move_b_0 vdd 0 ib_tap2 tap_half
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
