* coife top level: the loop-break pairs of coife_core are joined here
.subckt coife vdd vss inp inn outp outn rng
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0
xcore vdd vss inp inn outp outn rng
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0
+ x0s x0s x0d x0d vr vr pg pg ref ref coife_core
.ends coife

.subckt coife_core vdd vss inp inn outp outn rng
+ tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0
+ tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0
+ tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0
+ x0s fbs x0d fbd vr_o vr_i pg_o pg_i ref_o ref_i

* reference
xbias vdd vss ib_tia ib_pa ib_dl ib_tap0 ib_tap1 ib_tap2 ib_sum ref_o ref_i bias

* input stage
xtia inp inn x0s x0d x0r fbs fbd vr_o vr_i rng rngb rngq tia_tsp tia_tsn vdd vss ib_tia tia
xripple tia_tsp tia_tsn rngb rngq vdd vss tia_ripple

* post-amplifier against the filtered dummy output
* the signal half falls with light, so x0s drives the side whose load gives x0p
xpa x0r x0s x0p x0n vdd vss ib_pa pa

* delay line, its bank and trim bits put on vdd first
xcodes bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 bank_q2 bank_q1 bank_q0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd vss code_buf
xline x0p x0n x1p x1n x2p x2n bank_q2 bank_q1 bank_q0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd vss ib_dl delay_line

* taps, pre-cursor on x0, main on x1, post-cursor on x2, each with its code decoder
xdecode0 tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0 dac0_keep_a_s7 dac0_keep_a_s6
+ dac0_keep_a_s5 dac0_keep_a_s4 dac0_keep_a_s3 dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2
+ dac0_keep_a_1 dac0_keep_a_0 dac0_keep_b_s7 dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4
+ dac0_keep_b_s3 dac0_keep_b_s2 dac0_keep_b_s1 dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0
+ dac0_move_a_s7 dac0_move_a_s6 dac0_move_a_s5 dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2
+ dac0_move_a_s1 dac0_move_a_2 dac0_move_a_1 dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6
+ dac0_move_b_s5 dac0_move_b_s4 dac0_move_b_s3 dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2
+ dac0_move_b_1 dac0_move_b_0 vdd vss tap_decode
xtap0 x0p x0n sump sumn dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5 dac0_keep_a_s4
+ dac0_keep_a_s3 dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1 dac0_keep_a_0
+ dac0_keep_b_s7 dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3 dac0_keep_b_s2
+ dac0_keep_b_s1 dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7 dac0_move_a_s6
+ dac0_move_a_s5 dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1 dac0_move_a_2
+ dac0_move_a_1 dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5 dac0_move_b_s4
+ dac0_move_b_s3 dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1 dac0_move_b_0 vdd vss
+ ib_tap0 tap_half
xdecode1 tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 dac1_keep_a_s7 dac1_keep_a_s6
+ dac1_keep_a_s5 dac1_keep_a_s4 dac1_keep_a_s3 dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2
+ dac1_keep_a_1 dac1_keep_a_0 dac1_keep_b_s7 dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4
+ dac1_keep_b_s3 dac1_keep_b_s2 dac1_keep_b_s1 dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0
+ dac1_move_a_s7 dac1_move_a_s6 dac1_move_a_s5 dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2
+ dac1_move_a_s1 dac1_move_a_2 dac1_move_a_1 dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6
+ dac1_move_b_s5 dac1_move_b_s4 dac1_move_b_s3 dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2
+ dac1_move_b_1 dac1_move_b_0 vdd vss tap_decode
xtap1 x1p x1n sump sumn dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5 dac1_keep_a_s4
+ dac1_keep_a_s3 dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1 dac1_keep_a_0
+ dac1_keep_b_s7 dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3 dac1_keep_b_s2
+ dac1_keep_b_s1 dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7 dac1_move_a_s6
+ dac1_move_a_s5 dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1 dac1_move_a_2
+ dac1_move_a_1 dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5 dac1_move_b_s4
+ dac1_move_b_s3 dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1 dac1_move_b_0 vdd vss
+ ib_tap1 tap
xdecode2 tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 dac2_keep_a_s7 dac2_keep_a_s6
+ dac2_keep_a_s5 dac2_keep_a_s4 dac2_keep_a_s3 dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2
+ dac2_keep_a_1 dac2_keep_a_0 dac2_keep_b_s7 dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4
+ dac2_keep_b_s3 dac2_keep_b_s2 dac2_keep_b_s1 dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0
+ dac2_move_a_s7 dac2_move_a_s6 dac2_move_a_s5 dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2
+ dac2_move_a_s1 dac2_move_a_2 dac2_move_a_1 dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6
+ dac2_move_b_s5 dac2_move_b_s4 dac2_move_b_s3 dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2
+ dac2_move_b_1 dac2_move_b_0 vdd vss tap_decode
xtap2 x2p x2n sump sumn dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5 dac2_keep_a_s4
+ dac2_keep_a_s3 dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1 dac2_keep_a_0
+ dac2_keep_b_s7 dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3 dac2_keep_b_s2
+ dac2_keep_b_s1 dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7 dac2_move_a_s6
+ dac2_move_a_s5 dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1 dac2_move_a_2
+ dac2_move_a_1 dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5 dac2_move_b_s4
+ dac2_move_b_s3 dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1 dac2_move_b_0 vdd vss
+ ib_tap2 tap_half

* summing load and follower
xsum sump sumn outp outn pg_o pg_i vdd vss ib_sum sum_sf


* wire estimates, tap feeds and sum bus. x0s and x0d run over the tia's vdd plate.
cwx0d x0d vdd 5f
cwx0s x0s vdd 5f
cwx0p x0p vss 15f
cwx0n x0n vss 15f
cwx1p x1p vss 25f
cwx1n x1n vss 25f
cwx2p x2p vss 25f
cwx2n x2n vss 25f
cwsump sump vss 30f
cwsumn sumn vss 30f
cwbias ib_dl vss 20f
.ends coife_core
