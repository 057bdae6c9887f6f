.subckt pa inp inn outp outn vdd vss ib

* bias
xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ i_u at 2.5 ua/um, the delay line's finger
xtail tail ib vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=400 ad=116 as=116.58 pd=916 ps=916.58 $ 100 i_u, 4% over r_b/r_load for the tail's lower vds

* pair, outp rises as inn falls
* dense on purpose: gain is gm/id times v_d, and 6 db wants gm/id near 6.5
xmp outn inp tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ 50 ua/um
xmn outp inn tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ matched to xmp

* loads carry the whole current, so the outputs sit at vdd - v_d with no loop
xrp vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=4.81 $ r_b/48
xrn vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=4.81 $ matched to xrp

* wiring
cwop outp vss 5f
cwon outn vss 5f
cwt tail vss 5f
cwib ib vss 3f
.ends
