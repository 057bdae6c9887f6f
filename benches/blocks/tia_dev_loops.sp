tia and reference loop gains by tian probe, both ranges
vsup vdd 0 {vdd}
vrng rngs 0 {vdd}

* one copy per loop, each opened at its own port pair
xb1 vdd 0 ib1 d12 d13 d14 d15 d16 d17 r1 r1 bias
xd_d17 d17 d17 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt1 inp1 inn1 x0p1 x0n1 x0r1 p_tia x0n1 vr1 vr1 rng1 rngb1 rngq1 tsp1 tsn1 vdd 0 ib1 tia
xripple1 tsp1 tsn1 rngb1 rngq1 vdd 0 tia_ripple
vi_tia p_tia x0p1 dc 0 ac 1
ii_tia 0 p_tia dc 0 ac 0

xb2 vdd 0 ib2 d22 d23 d24 d25 d26 d27 r2 r2 bias
xd_d27 d27 d27 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt2 inp2 inn2 x0p2 x0n2 x0r2 x0p2 p_dummy vr2 vr2 rng2 rngb2 rngq2 tsp2 tsn2 vdd 0 ib2 tia
xripple2 tsp2 tsn2 rngb2 rngq2 vdd 0 tia_ripple
vi_dummy p_dummy x0n2 dc 0 ac 1
ii_dummy 0 p_dummy dc 0 ac 0

xb3 vdd 0 ib3 d32 d33 d34 d35 d36 d37 r3 r3 bias
xd_d37 d37 d37 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xt3 inp3 inn3 x0p3 x0n3 x0r3 x0p3 x0n3 vro3 p_cm rng3 rngb3 rngq3 tsp3 tsn3 vdd 0 ib3 tia
xripple3 tsp3 tsn3 rngb3 rngq3 vdd 0 tia_ripple
vi_cm p_cm vro3 dc 0 ac 1
ii_cm 0 p_cm dc 0 ac 0

xb4 vdd 0 ib4 d42 d43 d44 d45 d46 d47 ro4 p_ref bias
xd_d47 d47 d47 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
vi_ref p_ref ro4 dc 0 ac 1
ii_ref 0 p_ref dc 0 ac 0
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
foreach mbps 800 200
  if $mbps = 200
    alter vrng dc=0
    alter ipd1 dc=5u
    alter ipd2 dc=5u
    alter ipd3 dc=5u
    alter idc1 dc=5u
    alter idc2 dc=5u
    alter idc3 dc=5u
    set loops = ( tia dummy cm )
  else
    set loops = ( tia dummy cm ref )
  end

  * voltage then current injection at each probe
  foreach loop $loops
    alter vi_{$loop} ac=1
    alter ii_{$loop} ac=0
  end
  op
  ac dec 40 100k 10g
  set voltage_run = $curplot
  foreach loop $loops
    alter vi_{$loop} ac=0
    alter ii_{$loop} ac=1
  end
  ac dec 40 100k 10g
  set current_run = $curplot

  * loop gain, crossover and phase margin
  foreach loop $loops
    let iv = {$voltage_run}.i(vi_{$loop})
    let vv = {$voltage_run}.v(p_{$loop})
    let ic = {$current_run}.i(vi_{$loop})
    let vc = {$current_run}.v(p_{$loop})
    let t = -1/(1-1/(2*(iv*vc-vv*ic)+vv+ic))
    let magnitude = abs(t)
    let phase = 180+180*cph(t)/pi
    set name = {$loop}{$mbps}
    set low = 1meg
    strcmp other $loop ref
    if $other = 0
      set name = ref
      set low = 100k
    end
    strcmp other $loop cm
    if $other = 0
      set low = 100k
    end
    meas ac {$name}_gain find magnitude at=$low
    meas ac {$name}_fc when magnitude=1 fall=1
    meas ac {$name}_pm_deg find phase when magnitude=1 fall=1
  end
end
.endc
.end
