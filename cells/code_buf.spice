.subckt code_buf bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0
+ bank_q2 bank_q1 bank_q0 trim_q4 trim_q3 trim_q2 trim_q1 trim_q0 vdd vss

* the line makes the complement of each code bit on vdd. a bit driven from a quieter rail put
* the two sides of a trim or bank switch on different references, and supply ripple reached the
* output. the buffers put every bit on vdd.

* bank_2
xmbank2_p1 bank_m2 bank_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmbank2_n1 bank_m2 bank_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmbank2_p2 bank_q2 bank_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmbank2_n2 bank_q2 bank_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* bank_1
xmbank1_p1 bank_m1 bank_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmbank1_n1 bank_m1 bank_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmbank1_p2 bank_q1 bank_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmbank1_n2 bank_q1 bank_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* bank_0
xmbank0_p1 bank_m0 bank_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmbank0_n1 bank_m0 bank_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmbank0_p2 bank_q0 bank_m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmbank0_n2 bank_q0 bank_m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* trim_4
xmtrim4_p1 trim_m4 trim_4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim4_n1 trim_m4 trim_4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmtrim4_p2 trim_q4 trim_m4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim4_n2 trim_q4 trim_m4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* trim_3
xmtrim3_p1 trim_m3 trim_3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim3_n1 trim_m3 trim_3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmtrim3_p2 trim_q3 trim_m3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim3_n2 trim_q3 trim_m3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* trim_2
xmtrim2_p1 trim_m2 trim_2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim2_n1 trim_m2 trim_2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmtrim2_p2 trim_q2 trim_m2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim2_n2 trim_q2 trim_m2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* trim_1
xmtrim1_p1 trim_m1 trim_1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim1_n1 trim_m1 trim_1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmtrim1_p2 trim_q1 trim_m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim1_n2 trim_q1 trim_m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* trim_0
xmtrim0_p1 trim_m0 trim_0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim0_n1 trim_m0 trim_0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static
xmtrim0_p2 trim_q0 trim_m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ minimum, static
xmtrim0_n2 trim_q0 trim_m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ minimum, static

* wire estimates
cwbank_m2 bank_m2 vss 1f
cwbank_m1 bank_m1 vss 1f
cwbank_m0 bank_m0 vss 1f
cwtrim_m4 trim_m4 vss 1f
cwtrim_m3 trim_m3 vss 1f
cwtrim_m2 trim_m2 vss 1f
cwtrim_m1 trim_m1 vss 1f
cwtrim_m0 trim_m0 vss 1f
cwbank_q2 bank_q2 vss 5f
cwbank_q1 bank_q1 vss 5f
cwbank_q0 bank_q0 vss 5f
cwtrim_q4 trim_q4 vss 5f
cwtrim_q3 trim_q3 vss 5f
cwtrim_q2 trim_q2 vss 5f
cwtrim_q1 trim_q1 vss 5f
cwtrim_q0 trim_q0 vss 5f
.ends code_buf
