.subckt bank node sel1 sel2 sel3 sel4 sel5 sel6 sel7 off vdd vss

* unit drivers
* the low rail is the slow tail, about 0.23 v below the node, where an off unit sits near its
* depletion minimum. ground would invert the units at 1.98 v.
xgp1 gate1 sel1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn1 gate1 sel1 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge
xgp2 gate2 sel2 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn2 gate2 sel2 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge
xgp3 gate3 sel3 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn3 gate3 sel3 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge
xgp4 gate4 sel4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn4 gate4 sel4 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge
xgp5 gate5 sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn5 gate5 sel5 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge
xgp6 gate6 sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn6 gate6 sel6 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge
xgp7 gate7 sel7 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ low on-resistance, the unit stays a capacitor past 5 ghz
xgn7 gate7 sel7 off vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ off units carry a quarter of the charge

* units, n-well and source-drain on the node
xu1 node gate1 node node sky130_fd_pr__pfet_01v8 w=10.51 l=0.5 nf=4 ad=1.5239 as=2.2859 pd=11.67 ps=17.505  $ graded, 7.3% spacing steps
xu2 node gate2 node node sky130_fd_pr__pfet_01v8 w=11.24 l=0.5 nf=4 ad=1.6298 as=2.4447 pd=12.4 ps=18.6  $ graded, 7.3% spacing steps
xu3 node gate3 node node sky130_fd_pr__pfet_01v8 w=12.08 l=0.5 nf=4 ad=1.7516 as=2.6274 pd=13.24 ps=19.86  $ graded, 7.3% spacing steps
xu4 node gate4 node node sky130_fd_pr__pfet_01v8 w=13.01 l=0.5 nf=4 ad=1.8864 as=2.8297 pd=14.17 ps=21.255  $ graded, 7.3% spacing steps
xu5 node gate5 node node sky130_fd_pr__pfet_01v8 w=13.94 l=0.5 nf=5 ad=2.4256 as=2.4256 pd=18.468 ps=18.468  $ graded, 7.3% spacing steps
xu6 node gate6 node node sky130_fd_pr__pfet_01v8 w=14.96 l=0.5 nf=5 ad=2.603 as=2.603 pd=19.692 ps=19.692  $ graded, 7.3% spacing steps
xu7 node gate7 node node sky130_fd_pr__pfet_01v8 w=16.09 l=0.5 nf=5 ad=2.7997 as=2.7997 pd=21.048 ps=21.048  $ graded, 7.3% spacing steps
xub node vdd node node sky130_fd_pr__pfet_01v8 w=30 l=0.5 nf=16 ad=4.35 as=4.894 pd=33.48 ps=37.67  $ sets code 0, sized with the drawn line's own node capacitance
.ends
