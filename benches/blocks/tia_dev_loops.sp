tia and reference loop gains by tian probe, both ranges
vsup vdd 0 {vdd}
vrng rngs 0 {vdd}

* one copy per loop, each opened at its own port pair
xb1 vdd 0 ib1 d12 d13 d14 d15 d16 r1 r1 bias
xt1 inp1 inn1 x0p1 x0n1 fbp1 x0n1 vr1 vr1 rng1 vdd 0 ib1 tia
vi1 fbp1 x0p1 dc 0 ac 1
ii1 0 fbp1 dc 0 ac 0

xb2 vdd 0 ib2 d22 d23 d24 d25 d26 r2 r2 bias
xt2 inp2 inn2 x0p2 x0n2 x0p2 fbn2 vr2 vr2 rng2 vdd 0 ib2 tia
vi2 fbn2 x0n2 dc 0 ac 1
ii2 0 fbn2 dc 0 ac 0

xb3 vdd 0 ib3 d32 d33 d34 d35 d36 r3 r3 bias
xt3 inp3 inn3 x0p3 x0n3 x0p3 x0n3 vro3 vri3 rng3 vdd 0 ib3 tia
vi3 vri3 vro3 dc 0 ac 1
ii3 0 vri3 dc 0 ac 0

xb4 vdd 0 ib4 d42 d43 d44 d45 d46 ro4 ri4 bias
vi4 ri4 ro4 dc 0 ac 1
ii4 0 ri4 dc 0 ac 0
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

* inputs, range pins, loads, spare bias outputs
rr1 rngs rng1 1k
cpd1 inp1 0 200f
ipd1 0 inp1 dc 20u
idc1 0 inn1 dc 20u
clp1 x0p1 0 20f
cln1 x0n1 0 20f
xlp1 vdd x0p1 ls1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xln1 vdd x0n1 ls1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
il1 ls1 0 0.6m
rr2 rngs rng2 1k
cpd2 inp2 0 200f
ipd2 0 inp2 dc 20u
idc2 0 inn2 dc 20u
clp2 x0p2 0 20f
cln2 x0n2 0 20f
xlp2 vdd x0p2 ls2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xln2 vdd x0n2 ls2 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
il2 ls2 0 0.6m
rr3 rngs rng3 1k
cpd3 inp3 0 200f
ipd3 0 inp3 dc 20u
idc3 0 inn3 dc 20u
clp3 x0p3 0 20f
cln3 x0n3 0 20f
xlp3 vdd x0p3 ls3 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
xln3 vdd x0n3 ls3 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 as=2.32 ad=2.32 ps=16.58 pd=16.58
il3 ls3 0 0.6m
xd12 d12 d12 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd13 d13 d13 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd14 d14 d14 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd15 d15 d15 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd16 d16 d16 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd22 d22 d22 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd23 d23 d23 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd24 d24 d24 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd25 d25 d25 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd26 d26 d26 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd32 d32 d32 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd33 d33 d33 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd34 d34 d34 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd35 d35 d35 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd36 d36 d36 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd42 d42 d42 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd43 d43 d43 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd44 d44 d44 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd45 d45 d45 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xd46 d46 d46 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
op
ac dec 40 100k 10g
alter vi1 ac=0
alter vi2 ac=0
alter vi3 ac=0
alter vi4 ac=0
alter ii1 ac=1
alter ii2 ac=1
alter ii3 ac=1
alter ii4 ac=1
ac dec 40 100k 10g
let t1 = -1/(1-1/(2*(ac1.i(vi1)*ac2.v(fbp1)-ac1.v(fbp1)*ac2.i(vi1))+ac1.v(fbp1)+ac2.i(vi1)))
let t2 = -1/(1-1/(2*(ac1.i(vi2)*ac2.v(fbn2)-ac1.v(fbn2)*ac2.i(vi2))+ac1.v(fbn2)+ac2.i(vi2)))
let t3 = -1/(1-1/(2*(ac1.i(vi3)*ac2.v(vri3)-ac1.v(vri3)*ac2.i(vi3))+ac1.v(vri3)+ac2.i(vi3)))
let t4 = -1/(1-1/(2*(ac1.i(vi4)*ac2.v(ri4)-ac1.v(ri4)*ac2.i(vi4))+ac1.v(ri4)+ac2.i(vi4)))
let m1 = abs(t1)
let p1 = 180+180*cph(t1)/pi
let m2 = abs(t2)
let p2 = 180+180*cph(t2)/pi
let m3 = abs(t3)
let p3 = 180+180*cph(t3)/pi
let m4 = abs(t4)
let p4 = 180+180*cph(t4)/pi
meas ac tia800_gain find m1 at=1meg
meas ac tia800_fc when m1=1 fall=1
meas ac tia800_pm_deg find p1 when m1=1 fall=1
meas ac dummy800_pm_deg find p2 when m2=1 fall=1
meas ac cm800_gain find m3 at=100k
meas ac cm800_fc when m3=1 fall=1
meas ac cm800_pm_deg find p3 when m3=1 fall=1
meas ac ref_gain find m4 at=100k
meas ac ref_fc when m4=1 fall=1
meas ac ref_pm_deg find p4 when m4=1 fall=1

alter vrng dc=0
alter ipd1 dc=5u
alter ipd2 dc=5u
alter ipd3 dc=5u
alter idc1 dc=5u
alter idc2 dc=5u
alter idc3 dc=5u
alter vi1 ac=1
alter vi2 ac=1
alter vi3 ac=1
alter ii1 ac=0
alter ii2 ac=0
alter ii3 ac=0
op
ac dec 40 100k 10g
alter vi1 ac=0
alter vi2 ac=0
alter vi3 ac=0
alter ii1 ac=1
alter ii2 ac=1
alter ii3 ac=1
ac dec 40 100k 10g
let u1 = -1/(1-1/(2*(ac3.i(vi1)*ac4.v(fbp1)-ac3.v(fbp1)*ac4.i(vi1))+ac3.v(fbp1)+ac4.i(vi1)))
let u2 = -1/(1-1/(2*(ac3.i(vi2)*ac4.v(fbn2)-ac3.v(fbn2)*ac4.i(vi2))+ac3.v(fbn2)+ac4.i(vi2)))
let u3 = -1/(1-1/(2*(ac3.i(vi3)*ac4.v(vri3)-ac3.v(vri3)*ac4.i(vi3))+ac3.v(vri3)+ac4.i(vi3)))
let n1 = abs(u1)
let q1 = 180+180*cph(u1)/pi
let n2 = abs(u2)
let q2 = 180+180*cph(u2)/pi
let n3 = abs(u3)
let q3 = 180+180*cph(u3)/pi
meas ac tia200_gain find n1 at=1meg
meas ac tia200_fc when n1=1 fall=1
meas ac tia200_pm_deg find q1 when n1=1 fall=1
meas ac dummy200_pm_deg find q2 when n2=1 fall=1
meas ac cm200_gain find n3 at=100k
meas ac cm200_fc when n3=1 fall=1
meas ac cm200_pm_deg find q3 when n3=1 fall=1
.endc
.end
