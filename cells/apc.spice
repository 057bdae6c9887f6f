.subckt apc inp inn outp outn bsp bsn tail vcas vdd vss nbias

* fast path, outputs crossed
xfp outp inp fast vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9  $ about 11 ua/um for unity fast gain, half copy stays in the wide model bin
xfn outn inn fast vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9  $ matched to xfp

* slow path
* tau is set by the bank through 1/gm of the cascode plus a series resistor. 1/gm alone moves 2x
* from ss_hot to ff_cold, more than eight bank codes can cover.
xsp bsn inp tail vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8  $ 2.25x fast pair, covers the loss in pair gds
xsn bsp inn tail vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=18 ad=6.525 as=7.25 pd=50.22 ps=55.8  $ matched to xsp
xrspa bsp csp vss sky130_fd_pr__res_high_po w=5.73 l=2.34  $ series part of tau, follows the resistor corner
xrspb bsp csp vss sky130_fd_pr__res_high_po w=5.73 l=2.34  $ two drawable units, about 101 ohm together at tt, sized with the cascodes
xrsna bsn csn vss sky130_fd_pr__res_high_po w=5.73 l=2.34  $ matched to xrspa
xrsnb bsn csn vss sky130_fd_pr__res_high_po w=5.73 l=2.34  $ matched to xrspb
xcp outp vcas csp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=85.8 ps=90.38  $ 6.8 ua/um, near weak inversion, so the bank node keeps its headroom at the trim ends
xcn outn vcas csn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.18 pd=85.8 ps=90.38  $ matched to xcp

* tails
xtf fast nbias vss vss sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=96 ad=27.84 as=28.42 pd=219.84 ps=224.42  $ 24 i_u, finger of the bias diode
xts tail nbias vss vss sky130_fd_pr__nfet_01v8 w=432 l=0.5 nf=216 ad=62.64 as=63.22 pd=494.64 ps=499.22  $ 54 i_u

* loads
xrpa vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.24  $ r_b/39 with xrpb, drops v_d
xrpb vdd outp vss sky130_fd_pr__res_high_po w=2.85 l=6.24  $ second unit of the common-centroid quad
xrna vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.24  $ matched to xrpa
xrnb vdd outn vss sky130_fd_pr__res_high_po w=2.85 l=6.24  $ matched to xrpb
.ends
