.subckt apc_half inp inn outp outn bsp bsn tail vcas vdd vss nbias

* fast path, outputs crossed
xfp outp inp fast vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ about 11 ua/um for unity fast gain, half copy stays in the wide model bin
xfn outn inn fast vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74  $ matched to xfp

* slow path
* tau is set by the bank through 1/gm of the cascode plus a series resistor. 1/gm alone moves 2x
* from ss_hot to ff_cold, more than eight bank codes can cover.
xsp bsn inp tail vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 nf=9 ad=3.625 as=3.625 pd=27.9 ps=27.9  $ 2.25x fast pair, covers the loss in pair gds
xsn bsp inn tail vss sky130_fd_pr__nfet_01v8 w=22.5 l=0.15 nf=9 ad=3.625 as=3.625 pd=27.9 ps=27.9  $ matched to xsp
xrspa bsp csp vss sky130_fd_pr__res_high_po w=2.85 l=1.93  $ series part of tau, follows the resistor corner
xrspb bsp csp vss sky130_fd_pr__res_high_po w=2.85 l=1.93  $ two drawable units, about 179 ohm together at tt, sized with the cascodes for the second spacing
xrsna bsn csn vss sky130_fd_pr__res_high_po w=2.85 l=1.93  $ matched to xrspa
xrsnb bsn csn vss sky130_fd_pr__res_high_po w=2.85 l=1.93  $ matched to xrspb
xcp outp vcas csp vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ 6.8 ua/um, near weak inversion, so the bank node keeps its headroom at the trim ends
xcn outn vcas csn vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48  $ matched to xcp

* tails
xtf fast nbias vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.5 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5  $ 12 i_u, finger of the bias diode
xts tail nbias vss vss sky130_fd_pr__nfet_01v8 w=216 l=0.5 nf=108 ad=31.32 as=31.9 pd=247.32 ps=251.9  $ 27 i_u

* loads
xrpa vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=6.34  $ r_b/19.5 with xrpb, drops v_d
xrpb vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=6.34  $ second unit of the common-centroid quad
xrna vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=6.34  $ matched to xrpa
xrnb vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=6.34  $ matched to xrpb
.ends
