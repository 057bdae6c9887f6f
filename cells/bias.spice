.subckt bias vdd vss ib_tia ib_pa ib_dl ib_tap0 ib_tap1 ib_tap2 ib_sum ref_o ref_i

* beta-multiplier core
xmn1 nc nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ unit device, moderate inversion at 7 uA
xmn2 pc nc ns vss sky130_fd_pr__nfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 8x unit for the delta vgs
xrs ns vss vss sky130_fd_pr__res_high_po w=1 l=50 $ sets the core near 7 uA
xmp1 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ core mirror, long for output resistance
xmp2 nc pc vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matches xmp1

* start-up
* su sits near vss once the core conducts, so xms3 is off and leaves the core alone
xms1 su nc vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ senses core current, outpulls xms2
xms2 su vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-up, under 1 uA
xms3 pc su vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the mirror gate down while off

* divider for v_d, 5 of 27 units
xrd1 vdd rd1 vss sky130_fd_pr__res_high_po w=1 l=50 $ same unit as r_b, ratio by count
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd9 rd8 rd9 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd10 rd9 rd10 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd11 rd10 rd11 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd12 rd11 rd12 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd13 rd12 rd13 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd14 rd13 rd14 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd15 rd14 rd15 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd16 rd15 rd16 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd17 rd16 rd17 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd18 rd17 rd18 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd19 rd18 rd19 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd20 rd19 rd20 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd21 rd20 rd21 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd22 rd21 vdiv vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd23 vdiv rd23 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd24 rd23 rd24 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd25 rd24 rd25 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd26 rd25 rd26 vss sky130_fd_pr__res_high_po w=1 l=50 $ unit
xrd27 rd26 vss vss sky130_fd_pr__res_high_po w=1 l=50 $ unit

* reference amplifier
xmpt tail pc vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 2x core current
xmpa da vrb tail tail sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ pmos pair for a 0.3 v input
xmpb ref_o vdiv tail tail sky130_fd_pr__pfet_01v8 w=32 l=0.5 as=9.28 ad=9.28 ps=64.58 pd=64.58 $ matches xmpa
xmna da da vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long load for gain and offset
xmnb ref_o da vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xmna
xcc vdd ref_o sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ dominant pole, about 3.2 pf

* v_d across r_b
xmpp vrb ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ l=1 so the outputs' lower vds costs under 3%
xrb vrb vss vss sky130_fd_pr__res_high_po w=1 l=50 $ r_b

* unit current outputs
xmo1 ib_tia ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp
xmo7 ib_pa ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp
xmo2 ib_dl ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp
xmo3 ib_tap0 ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp
xmo4 ib_tap1 ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp
xmo5 ib_tap2 ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp
xmo6 ib_sum ref_i vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 with xmpp

* wire estimates
cwnc nc vss 5f $ core gate
cwpc pc vss 10f $ core mirror gate, amp tail
cwns ns vss 2f $ degeneration
cwsu su vss 2f $ start-up sense
cwdiv vdiv vss 5f $ divider tap
cwtail tail vss 3f $ amp tail
cwda da vss 2f $ amp mirror
cwrefo ref_o vss 5f $ amp output
cwrefi ref_i vss 20f $ mirror gate line
cwvrb vrb vss 5f $ r_b top
cwib_tia ib_tia vss 5f $ unit current out
cwib_pa ib_pa vss 5f $ unit current out
cwib_dl ib_dl vss 5f $ unit current out
cwib_tap0 ib_tap0 vss 5f $ unit current out
cwib_tap1 ib_tap1 vss 5f $ unit current out
cwib_tap2 ib_tap2 vss 5f $ unit current out
cwib_sum ib_sum vss 5f $ unit current out
cwrd1 rd1 vss 1f $ divider link
cwrd2 rd2 vss 1f $ divider link
cwrd3 rd3 vss 1f $ divider link
cwrd4 rd4 vss 1f $ divider link
cwrd5 rd5 vss 1f $ divider link
cwrd6 rd6 vss 1f $ divider link
cwrd7 rd7 vss 1f $ divider link
cwrd8 rd8 vss 1f $ divider link
cwrd9 rd9 vss 1f $ divider link
cwrd10 rd10 vss 1f $ divider link
cwrd11 rd11 vss 1f $ divider link
cwrd12 rd12 vss 1f $ divider link
cwrd13 rd13 vss 1f $ divider link
cwrd14 rd14 vss 1f $ divider link
cwrd15 rd15 vss 1f $ divider link
cwrd16 rd16 vss 1f $ divider link
cwrd17 rd17 vss 1f $ divider link
cwrd18 rd18 vss 1f $ divider link
cwrd19 rd19 vss 1f $ divider link
cwrd20 rd20 vss 1f $ divider link
cwrd21 rd21 vss 1f $ divider link
cwrd23 rd23 vss 1f $ divider link
cwrd24 rd24 vss 1f $ divider link
cwrd25 rd25 vss 1f $ divider link
cwrd26 rd26 vss 1f $ divider link
.ends bias
