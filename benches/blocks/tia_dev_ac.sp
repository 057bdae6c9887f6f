tia transimpedance and bandwidth, both ranges
vsup vdd 0 {vdd}
xbias vdd 0 ib_tia ib2 ib3 ib4 ib5 ib6 ref ref bias
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd5 ib5 ib5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

xdut inp inn x0p x0n x0p x0n vr vr rng vdd 0 ib_tia tia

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
op
let vcm_v = v(x0n)
let vcm_err_mv = 1000*(v(x0n)-v(xdut.ncm))
let vr_v = v(vr)
let vin_v = v(inp)
let supply_ma = -1000*i(vsup)
print vcm_v vcm_err_mv vr_v vin_v supply_ma
ac dec 40 1meg 10g
let zdb = db(v(x0p)-v(x0n))
meas ac zt800_db find zdb at=10meg
let lim = zt800_db - 3
meas ac bw800_hz when zdb=lim fall=last
meas ac zmax800_db max zdb
let bw800_mhz = bw800_hz/1e6
let peak800_db = zmax800_db - zt800_db
print zt800_db bw800_mhz peak800_db

* 200 mb/s range, 5 ua mean current
alter vrng dc=0
alter iph dc=5u
alter idc dc=5u
op
let vcm200_v = v(x0n)
let vr200_v = v(vr)
print vcm200_v vr200_v
ac dec 40 1meg 10g
let zdb2 = db(v(x0p)-v(x0n))
meas ac zt200_db find zdb2 at=10meg
let lim2 = zt200_db - 3
meas ac bw200_hz when zdb2=lim2 fall=last
meas ac zmax200_db max zdb2
let bw200_mhz = bw200_hz/1e6
let peak200_db = zmax200_db - zt200_db
print zt200_db bw200_mhz peak200_db
.endc
.end
