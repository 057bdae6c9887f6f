.subckt tap inp inn outp outn keep_a_s7 keep_a_s6 keep_a_s5 keep_a_s4 keep_a_s3 keep_a_s2
+ keep_a_s1 keep_a_2 keep_a_1 keep_a_0 keep_b_s7 keep_b_s6 keep_b_s5 keep_b_s4 keep_b_s3
+ keep_b_s2 keep_b_s1 keep_b_2 keep_b_1 keep_b_0 move_a_s7 move_a_s6 move_a_s5 move_a_s4
+ move_a_s3 move_a_s2 move_a_s1 move_a_2 move_a_1 move_a_0 move_b_s7 move_b_s6 move_b_s5
+ move_b_s4 move_b_s3 move_b_s2 move_b_s1 move_b_2 move_b_1 move_b_0 vdd vss ib

* unit reference
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ four unit fingers, one unit is 5 ua
cwib ib vss 2f $ bias line

* positive pair, drains crossed so that a low sign bit gives a positive gain
xmp1 outn inp tail_p1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ gm at the full-scale current of 2 i0
xmp2 outp inn tail_p2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ matched to mp1
xrsp tail_p1 tail_p2 vss sky130_fd_pr__res_high_po w=8 l=0.3 $ light degeneration, wide for a small head resistance

* negative pair
xmn1 outp inp tail_n1 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ copy of mp1
xmn2 outn inn tail_n2 vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 as=5.8 ad=4.35 ps=42.32 pd=31.74 $ matched to mn1
xrsn tail_n1 tail_n2 vss sky130_fd_pr__res_high_po w=8 l=0.3 $ copy of rsp

* wires
cwinp inp vss 3f $ input
cwinn inn vss 3f $ input
cwoutp outp vss 2f $ drain strap
cwoutn outn vss 2f $ drain strap
cwtail_p1 tail_p1 vss 4f $ tail
cwtail_p2 tail_p2 vss 4f $ tail
cwtail_n1 tail_n1 vss 4f $ tail
cwtail_n2 tail_n2 vss 4f $ tail

* current units. Each segment and bit has an a and a b unit on either side, separate devices of
* the same fingers so that they can share a centroid. An a unit feeds the positive pair and a b unit
* the negative pair at code 0, and a set segment or bit moves both to one pair as the sign bit selects.
* The top three bits switch seven equal segments in thermometer code, the lower three binary units.
* segment 7
xmunit_a_s7_1 unit_a_s7_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s7_1 tail_p1 keep_a_s7 unit_a_s7_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s7_1 tail_n1 move_a_s7 unit_a_s7_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s7_1 unit_b_s7_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s7_1 tail_n1 keep_b_s7 unit_b_s7_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s7_1 tail_p1 move_b_s7 unit_b_s7_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s7_2 unit_a_s7_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s7_2 tail_p2 keep_a_s7 unit_a_s7_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s7_2 tail_n2 move_a_s7 unit_a_s7_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s7_2 unit_b_s7_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s7_2 tail_n2 keep_b_s7 unit_b_s7_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s7_2 tail_p2 move_b_s7 unit_b_s7_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* segment 6
xmunit_a_s6_1 unit_a_s6_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s6_1 tail_p1 keep_a_s6 unit_a_s6_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s6_1 tail_n1 move_a_s6 unit_a_s6_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s6_1 unit_b_s6_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s6_1 tail_n1 keep_b_s6 unit_b_s6_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s6_1 tail_p1 move_b_s6 unit_b_s6_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s6_2 unit_a_s6_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s6_2 tail_p2 keep_a_s6 unit_a_s6_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s6_2 tail_n2 move_a_s6 unit_a_s6_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s6_2 unit_b_s6_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s6_2 tail_n2 keep_b_s6 unit_b_s6_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s6_2 tail_p2 move_b_s6 unit_b_s6_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* segment 5
xmunit_a_s5_1 unit_a_s5_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s5_1 tail_p1 keep_a_s5 unit_a_s5_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s5_1 tail_n1 move_a_s5 unit_a_s5_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s5_1 unit_b_s5_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s5_1 tail_n1 keep_b_s5 unit_b_s5_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s5_1 tail_p1 move_b_s5 unit_b_s5_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s5_2 unit_a_s5_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s5_2 tail_p2 keep_a_s5 unit_a_s5_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s5_2 tail_n2 move_a_s5 unit_a_s5_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s5_2 unit_b_s5_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s5_2 tail_n2 keep_b_s5 unit_b_s5_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s5_2 tail_p2 move_b_s5 unit_b_s5_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* segment 4
xmunit_a_s4_1 unit_a_s4_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s4_1 tail_p1 keep_a_s4 unit_a_s4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s4_1 tail_n1 move_a_s4 unit_a_s4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s4_1 unit_b_s4_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s4_1 tail_n1 keep_b_s4 unit_b_s4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s4_1 tail_p1 move_b_s4 unit_b_s4_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s4_2 unit_a_s4_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s4_2 tail_p2 keep_a_s4 unit_a_s4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s4_2 tail_n2 move_a_s4 unit_a_s4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s4_2 unit_b_s4_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s4_2 tail_n2 keep_b_s4 unit_b_s4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s4_2 tail_p2 move_b_s4 unit_b_s4_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* segment 3
xmunit_a_s3_1 unit_a_s3_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s3_1 tail_p1 keep_a_s3 unit_a_s3_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s3_1 tail_n1 move_a_s3 unit_a_s3_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s3_1 unit_b_s3_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s3_1 tail_n1 keep_b_s3 unit_b_s3_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s3_1 tail_p1 move_b_s3 unit_b_s3_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s3_2 unit_a_s3_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s3_2 tail_p2 keep_a_s3 unit_a_s3_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s3_2 tail_n2 move_a_s3 unit_a_s3_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s3_2 unit_b_s3_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s3_2 tail_n2 keep_b_s3 unit_b_s3_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s3_2 tail_p2 move_b_s3 unit_b_s3_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* segment 2
xmunit_a_s2_1 unit_a_s2_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s2_1 tail_p1 keep_a_s2 unit_a_s2_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s2_1 tail_n1 move_a_s2 unit_a_s2_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s2_1 unit_b_s2_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s2_1 tail_n1 keep_b_s2 unit_b_s2_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s2_1 tail_p1 move_b_s2 unit_b_s2_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s2_2 unit_a_s2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s2_2 tail_p2 keep_a_s2 unit_a_s2_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s2_2 tail_n2 move_a_s2 unit_a_s2_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s2_2 unit_b_s2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s2_2 tail_n2 keep_b_s2 unit_b_s2_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s2_2 tail_p2 move_b_s2 unit_b_s2_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* segment 1
xmunit_a_s1_1 unit_a_s1_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s1_1 tail_p1 keep_a_s1 unit_a_s1_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s1_1 tail_n1 move_a_s1 unit_a_s1_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s1_1 unit_b_s1_1 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s1_1 tail_n1 keep_b_s1 unit_b_s1_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s1_1 tail_p1 move_b_s1 unit_b_s1_1 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_a_s1_2 unit_a_s1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_a_s1_2 tail_p2 keep_a_s1 unit_a_s1_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_a_s1_2 tail_n2 move_a_s1 unit_a_s1_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch
xmunit_b_s1_2 unit_b_s1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 as=7.25 ad=5.8 ps=52.9 pd=42.32 $ eight unit fingers
xmsw_keep_b_s1_2 tail_n2 keep_b_s1 unit_b_s1_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ drop about 30 mv
xmsw_move_b_s1_2 tail_p2 move_b_s1 unit_b_s1_2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 as=0.696 ad=0.696 ps=5.38 pd=5.38 $ matched to the keep switch

* bit 2
xmunit_a_2_1 unit_a_2_1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ four unit fingers
xmsw_keep_a_2_1 tail_p1 keep_a_2 unit_a_2_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drop about 30 mv
xmsw_move_a_2_1 tail_n1 move_a_2 unit_a_2_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch
xmunit_b_2_1 unit_b_2_1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ four unit fingers
xmsw_keep_b_2_1 tail_n1 keep_b_2 unit_b_2_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drop about 30 mv
xmsw_move_b_2_1 tail_p1 move_b_2 unit_b_2_1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch
xmunit_a_2_2 unit_a_2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ four unit fingers
xmsw_keep_a_2_2 tail_p2 keep_a_2 unit_a_2_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drop about 30 mv
xmsw_move_a_2_2 tail_n2 move_a_2 unit_a_2_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch
xmunit_b_2_2 unit_b_2_2 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=4 as=4.35 ad=2.9 ps=31.74 pd=21.16 $ four unit fingers
xmsw_keep_b_2_2 tail_n2 keep_b_2 unit_b_2_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ drop about 30 mv
xmsw_move_b_2_2 tail_p2 move_b_2 unit_b_2_2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 as=0.348 ad=0.348 ps=2.98 pd=2.98 $ matched to the keep switch

* bit 1
xmunit_a_1_1 unit_a_1_1 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ two unit fingers
xmsw_keep_a_1_1 tail_p1 keep_a_1 unit_a_1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ drop about 30 mv
xmsw_move_a_1_1 tail_n1 move_a_1 unit_a_1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch
xmunit_b_1_1 unit_b_1_1 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ two unit fingers
xmsw_keep_b_1_1 tail_n1 keep_b_1 unit_b_1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ drop about 30 mv
xmsw_move_b_1_1 tail_p1 move_b_1 unit_b_1_1 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch
xmunit_a_1_2 unit_a_1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ two unit fingers
xmsw_keep_a_1_2 tail_p2 keep_a_1 unit_a_1_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ drop about 30 mv
xmsw_move_a_1_2 tail_n2 move_a_1 unit_a_1_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch
xmunit_b_1_2 unit_b_1_2 ib vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ two unit fingers
xmsw_keep_b_1_2 tail_n2 keep_b_1 unit_b_1_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ drop about 30 mv
xmsw_move_b_1_2 tail_p2 move_b_1 unit_b_1_2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched to the keep switch

* bit 0
xmunit_a_0_1 unit_a_0_1 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit finger
xmsw_keep_a_0_1 tail_p1 keep_a_0 unit_a_0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drop about 30 mv
xmsw_move_a_0_1 tail_n1 move_a_0 unit_a_0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_b_0_1 unit_b_0_1 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit finger
xmsw_keep_b_0_1 tail_n1 keep_b_0 unit_b_0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drop about 30 mv
xmsw_move_b_0_1 tail_p1 move_b_0 unit_b_0_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_a_0_2 unit_a_0_2 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit finger
xmsw_keep_a_0_2 tail_p2 keep_a_0 unit_a_0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drop about 30 mv
xmsw_move_a_0_2 tail_n2 move_a_0 unit_a_0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch
xmunit_b_0_2 unit_b_0_2 ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit finger
xmsw_keep_b_0_2 tail_n2 keep_b_0 unit_b_0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ drop about 30 mv
xmsw_move_b_0_2 tail_p2 move_b_0 unit_b_0_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to the keep switch

.ends tap
