.subckt sum_sf sump sumn outp outn pg_o pg_i vdd vss ib

* bias
xmref ib ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ unit current at 4 ua/um
cwib ib vss 3f $ bias line

* vdd - v_d
* mvc is a diode in series with mvd, so mvd sees about the vds of mref. Without it the
* copy runs 4% high and so does the sum-node drop.
xmvc vref vref vref_mirror vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ drops about one vgs
xmvd vref_mirror ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 1:1 copy of mref
xrb vdd vref vss sky130_fd_pr__res_high_po w=1 l=50 $ copy of r_b
xcref vref vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff, filters the reference
cwvref vref vss 3f $ reference
cwvref_mirror vref_mirror vss 1f $ mirror drain

* loads
xrlp vdd sump vss sky130_fd_pr__res_high_po w=4 l=7.46 $ about 700 ohm, tap gain halved for the gain of pa
xrln vdd sumn vss sky130_fd_pr__res_high_po w=4 l=7.46 $ matched to rlp
xmpp sump pg_i vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=14 as=23.2 ad=20.3 ps=163.32 pd=142.9 $ three fifths of the tap current, vdsat below v_d
xmpn sumn pg_i vdd vdd sky130_fd_pr__pfet_01v8 w=140 l=0.18 nf=14 as=23.2 ad=20.3 ps=163.32 pd=142.9 $ matched to mpp
cwsump sump vss 2f $ local sum strap
cwsumn sumn vss 2f $ local sum strap
cwpg_i pg_i vss 3f $ gate line

* common-mode error amplifier
xmtail ea_tail ib vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ one unit
xmcp ea_sense sump ea_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small, loads the sum node
xmcn ea_sense sumn ea_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to mcp
xmrp ea_ref vref ea_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to mcp
xmrn ea_ref vref ea_tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to mcp
* the pfets are short for their lower threshold. At l = 0.5 they pull ea_sense down to 0.34 v
* at ss and -20 c, and the input pair leaves saturation.
xmls ea_sense ea_sense vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ diode load, weak inversion
xmlr ea_ref ea_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ matched to mls
xmup ea_out ea_ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 1:1 pull-up
xmux ea_mirror ea_sense vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ 1:1 to the nfet mirror
xmmd ea_mirror ea_mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ density of mgd
xmdn ea_out ea_mirror vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ 1:1 pull-down
xcc ea_out vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, dominant pole
cwea_tail ea_tail vss 2f $ tail
cwea_sense ea_sense vss 2f $ mirror
cwea_ref ea_ref vss 2f $ mirror
cwea_mirror ea_mirror vss 2f $ mirror
cwea_out ea_out vss 2f $ amplifier output

* gate driver. The amplifier sets the current of a diode copy of the load pfets, so pg_o
* follows their threshold at every corner and ea_out stays near ea_mirror.
xmgd pg_o ea_out vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 as=5.8 ad=5.8 ps=40.58 pd=40.58 $ density of mmd
xmpd pg_o pg_o vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=0.18 as=8.12 ad=8.12 ps=56.58 pd=56.58 $ a fifth of mpp, sets the second pole
cwpg_o pg_o vss 3f $ gate line

* source followers
xmfp vdd sump outp vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ about 10 ua/um
xmfn vdd sumn outn vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=3 as=2.9 ad=1.45 ps=21.16 pd=10.58 $ matched to mfp
xmkp outp ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58 $ eight units
xmkn outn ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=2 as=11.6 ad=5.8 ps=81.16 pd=40.58 $ eight units
cwoutp outp vss 5f $ output
cwoutn outn vss 5f $ output

.ends sum_sf
