bias reference operating point
vsup vdd 0 {vdd}
xdut vdd 0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ref ref bias
xd_ib7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* receiving diodes, current read by 0 v sources
vm1 ib1 d1 0
vm2 ib2 d2 0
vm3 ib3 d3 0
vm4 ib4 d4 0
vm5 ib5 d5 0
vm6 ib6 d6 0
xd1 d1 d1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd2 d2 d2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd3 d3 d3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd4 d4 d4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd6 d6 d6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* r_b replica, read at 1 v
vchk chk 0 1
xrchk chk 0 0 sky130_fd_pr__res_high_po w=1 l=50

.control
set num_threads=1
op
let iu_ua = 1e6*i(vm1)
let iu_err_pct = 100*(i(vm1)/(-i(vchk)*v(xdut.vdiv)) - 1)
let vd_v = v(xdut.vdiv)
let vrb_v = v(xdut.vrb)
let vdiode_v = v(d1)
let bias_supply_ua = -1e6*i(vsup)
let startup_node_v = v(xdut.su)
let ref_v = v(ref)
print iu_ua iu_err_pct vd_v vrb_v vdiode_v bias_supply_ua startup_node_v ref_v
.endc
.end
