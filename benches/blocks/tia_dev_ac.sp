tia transimpedance and bandwidth, both ranges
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
foreach mbps 800 200
  if $mbps = 200
    alter vrng dc=0
    alter iph dc=5u
    alter idc dc=5u
  end
  op
  let vcm{$mbps}_v = v(x0n)
  let vcm_err{$mbps}_mv = 1000*(v(x0n)-v(xdut.ncm))
  let vr{$mbps}_v = v(vr)
  let vin{$mbps}_v = v(inp)
  let supply{$mbps}_ma = -1000*i(vsup)
  print vcm{$mbps}_v vcm_err{$mbps}_mv vr{$mbps}_v vin{$mbps}_v supply{$mbps}_ma

  ac dec 40 1meg 10g
  let zdb = db(v(x0p)-v(x0n))
  meas ac zt{$mbps}_db find zdb at=10meg
  let lim = zt{$mbps}_db - 3
  meas ac bw{$mbps}_hz when zdb=lim fall=last
  meas ac zmax{$mbps}_db max zdb
  let bw{$mbps}_mhz = bw{$mbps}_hz/1e6
  let peak{$mbps}_db = zmax{$mbps}_db - zt{$mbps}_db
  print zt{$mbps}_db bw{$mbps}_mhz peak{$mbps}_db
end
.endc
.end
