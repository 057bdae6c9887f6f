.subckt tia inp inn x0p x0n x0r fbp fbn vr_o vr_i rng rngb rngq tsp tsn vdd vss ib

* the photodiode's cathode follows vdd, so a capacitance from a node that follows vdd to a quiet
* one is a signal source. every such node of both halves is drawn over a metal plate tied to vdd,
* their poly resistors sit on an n-well tied to vdd, and the cascodes sit in p-wells of their own.

* signal half
xm1p cp inp tailp tailp sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ gm for noise against cgs, body on the source (deep n-well)
xm2p vdd vrq tailp tailp sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ matches xm1p
xm6p x0p vdd cp cp sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6 $ gate at vdd, lifts ro and removes the miller cap, body on the source in its own p-well
xm3p tailp ntq tsp vss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=10 as=24.36 ad=20.3 ps=171.5 pd=142.9 $ 70x i_u tail, its ripple current cancelled at tsp in tia_ripple
xrsp tsp vss vss sky130_fd_pr__res_high_po w=20 l=10 $ degeneration, 0.75 v_d
xrlp vdd x0p vdd sky130_fd_pr__res_high_po w=4 l=8.5 $ drops v_d at the load share of the current
xm4p x0p npq vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=0.25 nf=6 as=15.08 ad=11.31 ps=106.3 pd=79.74 $ 13x i_u, vdsat under 0.2 v at 1.62 v
xrap inp midp vdd sky130_fd_pr__res_high_po w=1 l=7.1 $ r_a
xrbp midp fbp vdd sky130_fd_pr__res_high_po w=1 l=23.2 $ r_b
xm5p midp rngq fbp vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 as=8.7 ad=4.35 ps=61.16 pd=30.58 $ r_b bypass, ron near 150 ohm

* dummy half
xm1n cn inn tailn tailn sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ matches xm1p
xm2n vdd vr_i tailn tailn sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8 as=14.5 ad=11.6 ps=102.9 pd=82.32 $ matches xm1p
xm6n x0n vdd cn cn sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=16 as=26.1 ad=23.2 ps=185.2 pd=164.6 $ matches xm6p
xm3n tailn nt tsn vss sky130_fd_pr__nfet_01v8 w=140 l=0.3 nf=10 as=24.36 ad=20.3 ps=171.5 pd=142.9 $ matches xm3p
xrsn tsn vss vss sky130_fd_pr__res_high_po w=20 l=10 $ matches xrsp
xrln vdd x0n vdd sky130_fd_pr__res_high_po w=4 l=8.5 $ matches xrlp
xm4n x0n np vdd vdd sky130_fd_pr__pfet_01v8 w=78 l=0.25 nf=6 as=15.08 ad=11.31 ps=106.3 pd=79.74 $ matches xm4p
xran inn midn vdd sky130_fd_pr__res_high_po w=1 l=7.1 $ matches xrap
xrbn midn fbn vdd sky130_fd_pr__res_high_po w=1 l=23.2 $ matches xrbp
xm5n midn rngq fbn vdd sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=2 as=8.7 ad=4.35 ps=61.16 pd=30.58 $ matches xm5p
xcpd inn vss sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 ff photodiode copy

* quiet bias lines for the signal half
* the dummy output is filtered into pa, so noise common to both halves no longer cancels. the
* signal half takes its bias lines through the same filters, and the cm loop closes through the
* dummy half alone.
xrfvr vr_i vrq vss sky130_fd_pr__res_high_po w=0.35 l=513 $ 500 kohm, corner near 90 khz
xcfvr1 vrq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf
xcfvr2 vrq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf
xrfnt nt ntq vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matches xrfvr
xcfnt1 ntq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf
xcfnt2 ntq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf
xrfnp np npq vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matches xrfvr
xcfnp1 npq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, to vdd like the pfet sources
xcfnp2 npq vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf

* dummy output into pa
xrfx0 x0n x0r vss sky130_fd_pr__res_high_po w=0.35 l=513 $ matches xrfvr
xcfx01 x0r vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf, to vdd like the signal output
xcfx02 x0r vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pf

* range select, the switch gates on rngq, which tia_ripple filters to vdd
xmip rngb rng vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ static inverter
xmin rngb rng vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ static inverter

* current references from i_u
xmb1 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ receiving diode
xmb2 ncm ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 into the r_b copy
xmb3 pt ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 for the tails
xmb4 nea ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 error amplifier tail
xmb5 pt pt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1, both near 1 v of vds
xmb6 nt pt vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ 1:1 into the tail diode
xmb7 nt nt ts vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ tail diode, same l and vds as the tails
xrs ts vss vss sky130_fd_pr__res_high_po w=1 l=38.3 $ 70x the tail degeneration
xmb8 np ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1:1 for the load sources
xmb9 npd np vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.25 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ 1:13 with the load sources
* the diode drain sits 1.5 v_d above its gate, so its vds is close to that of the load sources
xrnp npd np vss sky130_fd_pr__res_high_po w=1 l=75 $ 1.5 r_b

* v_cm = vdd - v_d
xrcm vdd ncm vss sky130_fd_pr__res_high_po w=1 l=50 $ r_b copy

* common-mode error amplifier
xme1 nl ncm nea vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ narrow, so nea sits low enough for xme1 at 1.62 v
xme2 vr_o x0n nea vss sky130_fd_pr__nfet_01v8 w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matches xme1
xme3 nld nl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ short for a low vth, output reaches vdd - 0.25 v
* the diode drain sits about 0.67 v above its gate, near the output's vds, to avoid a systematic offset
xrnl nld nl vss sky130_fd_pr__res_high_po w=1 l=200 $ 4 r_b at half i_u, 0.67 v
xme4 vr_o nl vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ matches xme3
xcc vdd vr_o sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the cm loop

* wire estimates, over the vdd plate where the node follows vdd
cwinp inp vdd 10f $ input pad
cwinn inn vdd 10f $ dummy input
cwx0p x0p vdd 10f $ output
cwx0n x0n vdd 10f $ dummy output
cwfbp fbp vdd 3f $ rf end
cwfbn fbn vdd 3f $ rf end
cwmidp midp vdd 3f $ rf tap
cwmidn midn vdd 3f $ rf tap
cwtailp tailp vdd 5f $ pair source
cwtailn tailn vdd 5f $ pair source
cwcp cp vdd 3f $ cascode source
cwcn cn vdd 3f $ cascode source
cwtsp tsp vss 5f $ tail source
cwtsn tsn vss 5f $ tail source
cwts ts vss 2f $ diode source
cwvr vr_i vss 10f $ v_r to the dummy pair and its filter
cwvrq vrq vss 5f $ filtered v_r
cwntq ntq vss 5f $ filtered tail gate
cwnpq npq vss 5f $ filtered load-source gate
cwx0r x0r vss 5f $ filtered dummy output
cwvro vr_o vss 5f $ amplifier output
cwrng rng vss 5f $ range pin
cwrngb rngb vss 2f $ inverter output
cwrngq rngq vss 5f $ switch gates
cwnt nt vss 10f $ tail gates
cwnp np vss 10f $ load source gates
cwnpd npd vss 2f $ load diode drain
cwpt pt vss 3f $ tail reference
cwib ib vss 10f $ bias input
cwncm ncm vss 5f $ v_cm
cwnea nea vss 2f $ amplifier tail
cwnl nl vss 2f $ amplifier mirror
cwnld nld vss 2f $ amplifier diode drain
.ends tia
