.subckt delay_line x0p x0n x1p x1n x2p x2n bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 vdd vss ib

* bias
* cascode gates sit at vdd. the slow pair needs the headroom at ss_hot, and the cascodes keep
* 0.4 v above vdsat at every corner.
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ i_u at 2.5 ua/um, the unit finger of every tail

* bank code, decoded once for every bank
xdecode bank_2 bank_1 bank_0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vdd vss bank_decode

* first spacing
xapc1 x0p x0n n1p n1n b1p b1n t1 vdd vdd vss ib apc
xapc2 n1p n1n x1p x1n b2p b2n t2 vdd vdd vss ib apc
xtrim1a b1n b1p trim_4 trim_3 trim_2 trim_1 trim_0 vdd vss ib trim
xtrim1b b1n b1p trim_4 trim_3 trim_2 trim_1 trim_0 vdd vss ib trim
xbank1pa b1p sel1 sel2 sel3 sel4 sel5 sel6 sel7 t1 vdd vss bank
xbank1pb b1p sel1 sel2 sel3 sel4 sel5 sel6 sel7 t1 vdd vss bank
xbank1na b1n sel1 sel2 sel3 sel4 sel5 sel6 sel7 t1 vdd vss bank
xbank1nb b1n sel1 sel2 sel3 sel4 sel5 sel6 sel7 t1 vdd vss bank
xbank2pa b2p sel1 sel2 sel3 sel4 sel5 sel6 sel7 t2 vdd vss bank
xbank2pb b2p sel1 sel2 sel3 sel4 sel5 sel6 sel7 t2 vdd vss bank
xbank2na b2n sel1 sel2 sel3 sel4 sel5 sel6 sel7 t2 vdd vss bank
xbank2nb b2n sel1 sel2 sel3 sel4 sel5 sel6 sel7 t2 vdd vss bank

* second spacing
xapc3 x1p x1n n3p n3n b3p b3n t3 vdd vdd vss ib apc_half
xapc4 n3p n3n x2p x2n b4p b4n t4 vdd vdd vss ib apc_half
* the copy takes the trim code with its outputs crossed. at code 16 apc3 carries apc1's share of
* trim current. toward the ends it draws off the side that the trim offset loads, and x2 keeps
* little of the offset, which tap2 would otherwise subtract from tap1's
xtrim3 b3p b3n trim_4 trim_3 trim_2 trim_1 trim_0 vdd vss ib trim
xbank3p b3p sel1 sel2 sel3 sel4 sel5 sel6 sel7 t3 vdd vss bank
xbank3n b3n sel1 sel2 sel3 sel4 sel5 sel6 sel7 t3 vdd vss bank
xbank4p b4p sel1 sel2 sel3 sel4 sel5 sel6 sel7 t4 vdd vss bank
xbank4n b4n sel1 sel2 sel3 sel4 sel5 sel6 sel7 t4 vdd vss bank

* dummy input on x2
xdmp vdd x2p dtail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ small, the drawn half cells already load x2 more than the estimates did
xdmn vdd x2n dtail vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58  $ matched to xdmp
xdmt dtail ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 2 i_u
.ends
