tia input-referred noise, 800 mb/s range
vsup vdd 0 {vdd}
xbias vdd 0 ib_tia ib2 ib3 ib4 ib5 ib6 ib7 ref ref bias
xd_ib7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

xdut inp inn x0p x0n x0r x0p x0n vr vr rng rngb rngq tsp tsn vdd 0 ib_tia tia
xripple tsp tsn rngb rngq vdd 0 tia_ripple

* photodiode, mean current into both inputs
cpd inp 0 200f
iph 0 inp dc 20u ac 1
idc 0 inn dc 20u
vrng rngs 0 {vdd}
rrng rngs rng 1k

* next stage stand-in, 20 ff and an nfet pair per side
cl1 x0p 0 20f
cl2 x0n 0 20f
xl1 vdd x0p ls 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xl2 vdd x0n ls 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
il ls 0 0.6m

.control
set num_threads=1
noise v(x0p,x0n) iph dec 20 1meg 600meg 1
setplot noise2
let tia_inoise_na = 1e9*inoise_total
let k = 1e9*inoise_total/onoise_total
let rf_na = k*sqrt(onoise_total_r.xdut.xrap.rbody^2 + onoise_total_r.xdut.xrap.rhead^2 + onoise_total_r.xdut.xran.rbody^2 + onoise_total_r.xdut.xran.rhead^2 + onoise_total.m.xdut.xm5p.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xm5n.msky130_fd_pr__pfet_01v8^2)
let pair_na = k*sqrt(onoise_total.m.xdut.xm1p.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xm2p.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xm1n.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xm2n.msky130_fd_pr__nfet_01v8^2)
let load_na = k*sqrt(onoise_total.m.xdut.xm4p.msky130_fd_pr__pfet_01v8^2 + onoise_total.m.xdut.xm4n.msky130_fd_pr__pfet_01v8^2 + onoise_total_r.xdut.xrlp.rbody^2 + onoise_total_r.xdut.xrlp.rhead^2 + onoise_total_r.xdut.xrln.rbody^2 + onoise_total_r.xdut.xrln.rhead^2)
let tail_na = k*sqrt(onoise_total.m.xdut.xm3p.msky130_fd_pr__nfet_01v8^2 + onoise_total.m.xdut.xm3n.msky130_fd_pr__nfet_01v8^2 + onoise_total_r.xdut.xrsp.rbody^2 + onoise_total_r.xdut.xrsp.rhead^2 + onoise_total_r.xdut.xrsn.rbody^2 + onoise_total_r.xdut.xrsn.rhead^2)
print tia_inoise_na rf_na pair_na load_na tail_na
.endc
.end
