.subckt tap_half inp inn outp outn sgn d5 d4 d3 d2 d1 d0 vdd vss ib

* unit reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8 as=1.8125 ad=1.45 ps=15.4 pd=12.32 $ eight unit fingers, one unit is 2.5 ua
cwib ib vss 2f $ bias line

* positive pair, drains crossed so that sgn low gives a positive gain
xmp1 outn inp tail_p1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ gm at the full-scale current of 2 i0
xmp2 outp inn tail_p2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ matched to mp1
xrsp tail_p1 tail_p2 vss sky130_fd_pr__res_high_po w=4 l=0.3 $ light degeneration, wide for a small head resistance

* negative pair
xmn1 outp inp tail_n1 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ copy of mp1
xmn2 outn inn tail_n2 vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ matched to mn1
xrsn tail_n1 tail_n2 vss sky130_fd_pr__res_high_po w=4 l=0.3 $ copy of rsp

* wires
cwinp inp vss 3f $ input
cwinn inn vss 3f $ input
cwoutp outp vss 2f $ drain strap
cwoutn outn vss 2f $ drain strap
cwtail_p1 tail_p1 vss 4f $ tail
cwtail_p2 tail_p2 vss 4f $ tail
cwtail_n1 tail_n1 vss 4f $ tail
cwtail_n2 tail_n2 vss 4f $ tail

* sign and magnitude decode
xdecode sgn d5 d4 d3 d2 d1 d0
+ keep_a5 keep_a4 keep_a3 keep_a2 keep_a1 keep_a0 keep_b5 keep_b4 keep_b3 keep_b2 keep_b1 keep_b0
+ move_a5 move_a4 move_a3 move_a2 move_a1 move_a0 move_b5 move_b4 move_b3 move_b2 move_b1 move_b0 vdd vss tap_decode

* current units, each bit has an a and a b unit on either side. An a unit feeds the positive
* pair and a b unit the negative pair, and a set bit moves both to one pair as sgn selects.
xmunit_a5_1 unit_a5_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=32 as=6.1625 ad=5.8 ps=52.36 pd=49.28 $ 32 units
xmsw_keep_a5_1 tail_p1 keep_a5 unit_a5_1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ below 30 mv at full current
xmsw_move_a5_1 tail_n1 move_a5 unit_a5_1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ matched to the keep switch
xmunit_b5_1 unit_b5_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=32 as=6.1625 ad=5.8 ps=52.36 pd=49.28 $ 32 units
xmsw_keep_b5_1 tail_n1 keep_b5 unit_b5_1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ below 30 mv at full current
xmsw_move_b5_1 tail_p1 move_b5 unit_b5_1 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ matched to the keep switch
xmunit_a5_2 unit_a5_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=32 as=6.1625 ad=5.8 ps=52.36 pd=49.28 $ 32 units
xmsw_keep_a5_2 tail_p2 keep_a5 unit_a5_2 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ below 30 mv at full current
xmsw_move_a5_2 tail_n2 move_a5 unit_a5_2 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ matched to the keep switch
xmunit_b5_2 unit_b5_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=32 as=6.1625 ad=5.8 ps=52.36 pd=49.28 $ 32 units
xmsw_keep_b5_2 tail_n2 keep_b5 unit_b5_2 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ below 30 mv at full current
xmsw_move_b5_2 tail_p2 move_b5 unit_b5_2 vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 as=1.392 ad=1.392 ps=10.18 pd=10.18 $ matched to the keep switch

* bit 4
xmunit_a4_1 unit_a4_1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=16 as=3.2625 ad=2.9 ps=27.72 pd=24.64 $ 16 units
xmsw_keep_a4_1 tail_p1 keep_a4 unit_a4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ below 30 mv at full current
xmsw_move_a4_1 tail_n1 move_a4 unit_a4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b4_1 unit_b4_1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=16 as=3.2625 ad=2.9 ps=27.72 pd=24.64 $ 16 units
xmsw_keep_b4_1 tail_n1 keep_b4 unit_b4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ below 30 mv at full current
xmsw_move_b4_1 tail_p1 move_b4 unit_b4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a4_2 unit_a4_2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=16 as=3.2625 ad=2.9 ps=27.72 pd=24.64 $ 16 units
xmsw_keep_a4_2 tail_p2 keep_a4 unit_a4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ below 30 mv at full current
xmsw_move_a4_2 tail_n2 move_a4 unit_a4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b4_2 unit_b4_2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=16 as=3.2625 ad=2.9 ps=27.72 pd=24.64 $ 16 units
xmsw_keep_b4_2 tail_n2 keep_b4 unit_b4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ below 30 mv at full current
xmsw_move_b4_2 tail_p2 move_b4 unit_b4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* bit 3
xmunit_a3_1 unit_a3_1 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8 as=1.8125 ad=1.45 ps=15.4 pd=12.32 $ eight units
xmsw_keep_a3_1 tail_p1 keep_a3 unit_a3_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ below 30 mv at full current
xmsw_move_a3_1 tail_n1 move_a3 unit_a3_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch
xmunit_b3_1 unit_b3_1 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8 as=1.8125 ad=1.45 ps=15.4 pd=12.32 $ eight units
xmsw_keep_b3_1 tail_n1 keep_b3 unit_b3_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ below 30 mv at full current
xmsw_move_b3_1 tail_p1 move_b3 unit_b3_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch
xmunit_a3_2 unit_a3_2 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8 as=1.8125 ad=1.45 ps=15.4 pd=12.32 $ eight units
xmsw_keep_a3_2 tail_p2 keep_a3 unit_a3_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ below 30 mv at full current
xmsw_move_a3_2 tail_n2 move_a3 unit_a3_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch
xmunit_b3_2 unit_b3_2 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=8 as=1.8125 ad=1.45 ps=15.4 pd=12.32 $ eight units
xmsw_keep_b3_2 tail_n2 keep_b3 unit_b3_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ below 30 mv at full current
xmsw_move_b3_2 tail_p2 move_b3 unit_b3_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch

* bit 2
xmunit_a2_1 unit_a2_1 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=4 as=1.0875 ad=0.725 ps=9.24 pd=6.16 $ four units
xmsw_keep_a2_1 tail_p1 keep_a2 unit_a2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ below 30 mv at full current
xmsw_move_a2_1 tail_n1 move_a2 unit_a2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch
xmunit_b2_1 unit_b2_1 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=4 as=1.0875 ad=0.725 ps=9.24 pd=6.16 $ four units
xmsw_keep_b2_1 tail_n1 keep_b2 unit_b2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ below 30 mv at full current
xmsw_move_b2_1 tail_p1 move_b2 unit_b2_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch
xmunit_a2_2 unit_a2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=4 as=1.0875 ad=0.725 ps=9.24 pd=6.16 $ four units
xmsw_keep_a2_2 tail_p2 keep_a2 unit_a2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ below 30 mv at full current
xmsw_move_a2_2 tail_n2 move_a2 unit_a2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch
xmunit_b2_2 unit_b2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=4 as=1.0875 ad=0.725 ps=9.24 pd=6.16 $ four units
xmsw_keep_b2_2 tail_n2 keep_b2 unit_b2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ below 30 mv at full current
xmsw_move_b2_2 tail_p2 move_b2 unit_b2_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch

* bit 1
xmunit_a1_1 unit_a1_1 ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=2 as=0.725 ad=0.3625 ps=6.16 pd=3.08 $ two units
xmsw_keep_a1_1 tail_p1 keep_a1 unit_a1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_a1_1 tail_n1 move_a1 unit_a1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_b1_1 unit_b1_1 ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=2 as=0.725 ad=0.3625 ps=6.16 pd=3.08 $ two units
xmsw_keep_b1_1 tail_n1 keep_b1 unit_b1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_b1_1 tail_p1 move_b1 unit_b1_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_a1_2 unit_a1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=2 as=0.725 ad=0.3625 ps=6.16 pd=3.08 $ two units
xmsw_keep_a1_2 tail_p2 keep_a1 unit_a1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_a1_2 tail_n2 move_a1 unit_a1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_b1_2 unit_b1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=2 as=0.725 ad=0.3625 ps=6.16 pd=3.08 $ two units
xmsw_keep_b1_2 tail_n2 keep_b1 unit_b1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_b1_2 tail_p2 move_b1 unit_b1_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch

* bit 0
xmunit_a0_1 unit_a0_1 ib vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ one unit
xmsw_keep_a0_1 tail_p1 keep_a0 unit_a0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_a0_1 tail_n1 move_a0 unit_a0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_b0_1 unit_b0_1 ib vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ one unit
xmsw_keep_b0_1 tail_n1 keep_b0 unit_b0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_b0_1 tail_p1 move_b0 unit_b0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_a0_2 unit_a0_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ one unit
xmsw_keep_a0_2 tail_p2 keep_a0 unit_a0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_a0_2 tail_n2 move_a0 unit_a0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_b0_2 unit_b0_2 ib vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 as=0.3625 ad=0.3625 ps=3.08 pd=3.08 $ one unit
xmsw_keep_b0_2 tail_n2 keep_b0 unit_b0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ below 30 mv at full current
xmsw_move_b0_2 tail_p2 move_b0 unit_b0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch

.ends tap_half
