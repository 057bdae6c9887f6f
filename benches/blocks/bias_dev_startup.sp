bias and tia start-up from a supply ramp
.param tramp=1u

* reference copy on a steady supply, ramped copy from 0 v
vdc vdda 0 {vdd}
vramp vddb 0 pwl(0 0 {tramp} {vdd})

xba vdda 0 iba a2 a3 a4 a5 a6 a7 refa refa bias
xd_a7 a7 a7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vma iba ta 0
xta inpa inna x0pa x0na x0ra x0pa x0na vra vra rnga rngba rngqa tspa tsna vdda 0 ta tia
xripplea tspa tsna rngba rngqa vdda 0 tia_ripple
xbb vddb 0 ibb b2 b3 b4 b5 b6 b7 refb refb bias
xd_b7 b7 b7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vmb ibb tb 0
xtb inpb innb x0pb x0nb x0rb x0pb x0nb vrb vrb rngb rngbb rngqb tspb tsnb vddb 0 tb tia
xrippleb tspb tsnb rngbb rngqb vddb 0 tia_ripple

* inputs and range pins
cpda inpa 0 200f
ipda vdda inpa dc 0
cpdb inpb 0 200f
ipdb vddb inpb dc 0
rra vdda rnga 1k
rrb vddb rngb 1k

* spare bias outputs
xa2 a2 a2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa3 a3 a3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4 a4 a4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa5 a5 a5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa6 a6 a6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
tran 5n 5u
meas tran iu_ref find i(vma) at=5u
meas tran iu_ramp find i(vmb) at=5u
meas tran vcm_ref find v(x0na) at=5u
meas tran vcm_ramp find v(x0nb) at=5u
meas tran t_settle when i(vmb)=0.95*iu_ref rise=1
let bias_ratio = iu_ramp/iu_ref
let iu_ua = 1e6*iu_ref
let vcm_err_mv = 1000*(vcm_ramp-vcm_ref)
let t_settle_us = 1e6*t_settle
print bias_ratio iu_ua vcm_err_mv t_settle_us
.endc
.end
