tia and bias operating levels, both ranges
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
iph 0 inp dc 20u
idc 0 inn dc 20u
vrng rngs 0 {vdd}
rrng rngs rng 1k

* next stage stand-in
cl1 x0p 0 20f
cl2 x0n 0 20f
xl1 vdd x0p ls 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xl2 vdd x0n ls 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
il ls 0 0.6m

.control
set num_threads=1
op
let mt_xm1p = 1000*(abs(@m.xdut.xm1p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm1p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm2p = 1000*(abs(@m.xdut.xm2p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm2p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm6p = 1000*(abs(@m.xdut.xm6p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm6p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm3p = 1000*(abs(@m.xdut.xm3p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm3p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm4p = 1000*(abs(@m.xdut.xm4p.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm4p.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xm1n = 1000*(abs(@m.xdut.xm1n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm1n.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm6n = 1000*(abs(@m.xdut.xm6n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm6n.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm3n = 1000*(abs(@m.xdut.xm3n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm3n.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm4n = 1000*(abs(@m.xdut.xm4n.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm4n.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xme1 = 1000*(abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xme2 = 1000*(abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xme3 = 1000*(abs(@m.xdut.xme3.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xme3.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xme4 = 1000*(abs(@m.xdut.xme4.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xme4.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xmb2 = 1000*(abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb3 = 1000*(abs(@m.xdut.xmb3.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb3.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb4 = 1000*(abs(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb6 = 1000*(abs(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xmb8 = 1000*(abs(@m.xdut.xmb8.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb8.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb9 = 1000*(abs(@m.xdut.xmb9.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb9.msky130_fd_pr__pfet_01v8[vdsat]))
let tia_margin800_mv = mt_xm1p
if mt_xm2p < tia_margin800_mv
  let tia_margin800_mv = mt_xm2p
end
if mt_xm6p < tia_margin800_mv
  let tia_margin800_mv = mt_xm6p
end
if mt_xm3p < tia_margin800_mv
  let tia_margin800_mv = mt_xm3p
end
if mt_xm4p < tia_margin800_mv
  let tia_margin800_mv = mt_xm4p
end
if mt_xm1n < tia_margin800_mv
  let tia_margin800_mv = mt_xm1n
end
if mt_xm6n < tia_margin800_mv
  let tia_margin800_mv = mt_xm6n
end
if mt_xm3n < tia_margin800_mv
  let tia_margin800_mv = mt_xm3n
end
if mt_xm4n < tia_margin800_mv
  let tia_margin800_mv = mt_xm4n
end
if mt_xme1 < tia_margin800_mv
  let tia_margin800_mv = mt_xme1
end
if mt_xme2 < tia_margin800_mv
  let tia_margin800_mv = mt_xme2
end
if mt_xme4 < tia_margin800_mv
  let tia_margin800_mv = mt_xme4
end
if mt_xmb2 < tia_margin800_mv
  let tia_margin800_mv = mt_xmb2
end
if mt_xmb3 < tia_margin800_mv
  let tia_margin800_mv = mt_xmb3
end
if mt_xmb4 < tia_margin800_mv
  let tia_margin800_mv = mt_xmb4
end
if mt_xmb6 < tia_margin800_mv
  let tia_margin800_mv = mt_xmb6
end
if mt_xmb8 < tia_margin800_mv
  let tia_margin800_mv = mt_xmb8
end
if mt_xmb9 < tia_margin800_mv
  let tia_margin800_mv = mt_xmb9
end
let mb_xmpt = 1000*(abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmpa = 1000*(abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmpb = 1000*(abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmna = 1000*(abs(@m.xbias.xmna.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmna.msky130_fd_pr__nfet_01v8[vdsat]))
let mb_xmnb = 1000*(abs(@m.xbias.xmnb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmnb.msky130_fd_pr__nfet_01v8[vdsat]))
let mb_xmpp = 1000*(abs(@m.xbias.xmpp.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpp.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmo1 = 1000*(abs(@m.xbias.xmo1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmo1.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmo2 = 1000*(abs(@m.xbias.xmo2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmo2.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmn2 = 1000*(abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
let mb_xmp2 = 1000*(abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
let bias_margin800_mv = mb_xmpt
if mb_xmpa < bias_margin800_mv
  let bias_margin800_mv = mb_xmpa
end
if mb_xmpb < bias_margin800_mv
  let bias_margin800_mv = mb_xmpb
end
if mb_xmna < bias_margin800_mv
  let bias_margin800_mv = mb_xmna
end
if mb_xmnb < bias_margin800_mv
  let bias_margin800_mv = mb_xmnb
end
if mb_xmpp < bias_margin800_mv
  let bias_margin800_mv = mb_xmpp
end
if mb_xmo1 < bias_margin800_mv
  let bias_margin800_mv = mb_xmo1
end
if mb_xmo2 < bias_margin800_mv
  let bias_margin800_mv = mb_xmo2
end
if mb_xmn2 < bias_margin800_mv
  let bias_margin800_mv = mb_xmn2
end
if mb_xmp2 < bias_margin800_mv
  let bias_margin800_mv = mb_xmp2
end
let vcm800_v = v(x0n)
let vcm_err800_mv = 1000*(v(x0n)-v(xdut.ncm))
let vr800_v = v(vr)
let vin800_v = v(inp)
let tail800_v = v(xdut.tailp)
let offset800_mv = 1000*(v(x0p)-v(x0n))
print tia_margin800_mv bias_margin800_mv vcm800_v vcm_err800_mv vr800_v vin800_v tail800_v offset800_mv
print mt_xme3 mt_xm1p mt_xm2p mt_xm6p mt_xm3p mt_xm4p mt_xm1n mt_xm6n mt_xm3n mt_xm4n mt_xme1 mt_xme2 mt_xme4 mt_xmb2 mt_xmb3 mt_xmb4 mt_xmb6 mt_xmb8 mt_xmb9 mb_xmpt mb_xmpa mb_xmpb mb_xmna mb_xmnb mb_xmpp mb_xmo1 mb_xmo2 mb_xmn2 mb_xmp2

alter vrng dc=0
alter iph dc=5u
alter idc dc=5u
op
let mt_xm1p = 1000*(abs(@m.xdut.xm1p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm1p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm2p = 1000*(abs(@m.xdut.xm2p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm2p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm6p = 1000*(abs(@m.xdut.xm6p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm6p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm3p = 1000*(abs(@m.xdut.xm3p.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm3p.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm4p = 1000*(abs(@m.xdut.xm4p.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm4p.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xm1n = 1000*(abs(@m.xdut.xm1n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm1n.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm6n = 1000*(abs(@m.xdut.xm6n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm6n.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm3n = 1000*(abs(@m.xdut.xm3n.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xm3n.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xm4n = 1000*(abs(@m.xdut.xm4n.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xm4n.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xme1 = 1000*(abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xme1.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xme2 = 1000*(abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xme2.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xme3 = 1000*(abs(@m.xdut.xme3.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xme3.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xme4 = 1000*(abs(@m.xdut.xme4.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xme4.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xmb2 = 1000*(abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb2.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb3 = 1000*(abs(@m.xdut.xmb3.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb3.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb4 = 1000*(abs(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb4.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb6 = 1000*(abs(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb6.msky130_fd_pr__pfet_01v8[vdsat]))
let mt_xmb8 = 1000*(abs(@m.xdut.xmb8.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.xmb8.msky130_fd_pr__nfet_01v8[vdsat]))
let mt_xmb9 = 1000*(abs(@m.xdut.xmb9.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xmb9.msky130_fd_pr__pfet_01v8[vdsat]))
let tia_margin200_mv = mt_xm1p
if mt_xm2p < tia_margin200_mv
  let tia_margin200_mv = mt_xm2p
end
if mt_xm6p < tia_margin200_mv
  let tia_margin200_mv = mt_xm6p
end
if mt_xm3p < tia_margin200_mv
  let tia_margin200_mv = mt_xm3p
end
if mt_xm4p < tia_margin200_mv
  let tia_margin200_mv = mt_xm4p
end
if mt_xm1n < tia_margin200_mv
  let tia_margin200_mv = mt_xm1n
end
if mt_xm6n < tia_margin200_mv
  let tia_margin200_mv = mt_xm6n
end
if mt_xm3n < tia_margin200_mv
  let tia_margin200_mv = mt_xm3n
end
if mt_xm4n < tia_margin200_mv
  let tia_margin200_mv = mt_xm4n
end
if mt_xme1 < tia_margin200_mv
  let tia_margin200_mv = mt_xme1
end
if mt_xme2 < tia_margin200_mv
  let tia_margin200_mv = mt_xme2
end
if mt_xme4 < tia_margin200_mv
  let tia_margin200_mv = mt_xme4
end
if mt_xmb2 < tia_margin200_mv
  let tia_margin200_mv = mt_xmb2
end
if mt_xmb3 < tia_margin200_mv
  let tia_margin200_mv = mt_xmb3
end
if mt_xmb4 < tia_margin200_mv
  let tia_margin200_mv = mt_xmb4
end
if mt_xmb6 < tia_margin200_mv
  let tia_margin200_mv = mt_xmb6
end
if mt_xmb8 < tia_margin200_mv
  let tia_margin200_mv = mt_xmb8
end
if mt_xmb9 < tia_margin200_mv
  let tia_margin200_mv = mt_xmb9
end
let mb_xmpt = 1000*(abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpt.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmpa = 1000*(abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpa.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmpb = 1000*(abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmna = 1000*(abs(@m.xbias.xmna.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmna.msky130_fd_pr__nfet_01v8[vdsat]))
let mb_xmnb = 1000*(abs(@m.xbias.xmnb.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmnb.msky130_fd_pr__nfet_01v8[vdsat]))
let mb_xmpp = 1000*(abs(@m.xbias.xmpp.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmpp.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmo1 = 1000*(abs(@m.xbias.xmo1.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmo1.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmo2 = 1000*(abs(@m.xbias.xmo2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmo2.msky130_fd_pr__pfet_01v8[vdsat]))
let mb_xmn2 = 1000*(abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
let mb_xmp2 = 1000*(abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[vdsat]))
let bias_margin200_mv = mb_xmpt
if mb_xmpa < bias_margin200_mv
  let bias_margin200_mv = mb_xmpa
end
if mb_xmpb < bias_margin200_mv
  let bias_margin200_mv = mb_xmpb
end
if mb_xmna < bias_margin200_mv
  let bias_margin200_mv = mb_xmna
end
if mb_xmnb < bias_margin200_mv
  let bias_margin200_mv = mb_xmnb
end
if mb_xmpp < bias_margin200_mv
  let bias_margin200_mv = mb_xmpp
end
if mb_xmo1 < bias_margin200_mv
  let bias_margin200_mv = mb_xmo1
end
if mb_xmo2 < bias_margin200_mv
  let bias_margin200_mv = mb_xmo2
end
if mb_xmn2 < bias_margin200_mv
  let bias_margin200_mv = mb_xmn2
end
if mb_xmp2 < bias_margin200_mv
  let bias_margin200_mv = mb_xmp2
end
let vcm200_v = v(x0n)
let vcm_err200_mv = 1000*(v(x0n)-v(xdut.ncm))
let vr200_v = v(vr)
let vin200_v = v(inp)
let tail200_v = v(xdut.tailp)
let offset200_mv = 1000*(v(x0p)-v(x0n))
print tia_margin200_mv bias_margin200_mv vcm200_v vcm_err200_mv vr200_v vin200_v tail200_v offset200_mv
print mt_xme3 mt_xm1p mt_xm2p mt_xm6p mt_xm3p mt_xm4p mt_xm1n mt_xm6n mt_xm3n mt_xm4n mt_xme1 mt_xme2 mt_xme4 mt_xmb2 mt_xmb3 mt_xmb4 mt_xmb6 mt_xmb8 mt_xmb9 mb_xmpt mb_xmpa mb_xmpb mb_xmna mb_xmnb mb_xmpp mb_xmo1 mb_xmo2 mb_xmn2 mb_xmp2
.endc
.end
