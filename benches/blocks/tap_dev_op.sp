operating point, vds - vdsat in mv and currents in ma
.option num_threads=1

.param m0=0 m1=0 m2=0 s0=0 s1=0 s2=0 a0=0 a1=0 a2=0 vid=0 vac=1 iac=0

* supply, input common mode
vdd vdd 0 {vdd}
vcm vcm 0 {0.815*vdd}

* unit currents, v_d across a copy of r_b
vvd nvd 0 {0.185*vdd}
xrb nvd nrb 0 sky130_fd_pr__res_high_po w=1 l=50
vrb nrb 0 0
fib0 vdd ib0 vrb 1
fib1 vdd ib1 vrb 1
fib2 vdd ib2 vrb 1
fibs vdd ibs vrb 1

* tap inputs
v0p x0p vcm dc {a0*vid/2}
e0n x0n vcm x0p vcm -1
v1p x1p vcm dc {a1*vid/2}
e1n x1n vcm x1p vcm -1
v2p x2p vcm dc {a2*vid/2}
e2n x2n vcm x2p vcm -1

* codes
.include benches/blocks/tap_codes.spice

* taps and summing load as in coife_core
xdecode0 t0_6 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5
+ dac0_keep_a_s4 dac0_keep_a_s3 dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1
+ dac0_keep_a_0 dac0_keep_b_s7 dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3
+ dac0_keep_b_s2 dac0_keep_b_s1 dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7
+ dac0_move_a_s6 dac0_move_a_s5 dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1
+ dac0_move_a_2 dac0_move_a_1 dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5
+ dac0_move_b_s4 dac0_move_b_s3 dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1
+ dac0_move_b_0 vdd 0 tap_decode
xtap0 x0p x0n s0p s0n dac0_keep_a_s7 dac0_keep_a_s6 dac0_keep_a_s5 dac0_keep_a_s4 dac0_keep_a_s3
+ dac0_keep_a_s2 dac0_keep_a_s1 dac0_keep_a_2 dac0_keep_a_1 dac0_keep_a_0 dac0_keep_b_s7
+ dac0_keep_b_s6 dac0_keep_b_s5 dac0_keep_b_s4 dac0_keep_b_s3 dac0_keep_b_s2 dac0_keep_b_s1
+ dac0_keep_b_2 dac0_keep_b_1 dac0_keep_b_0 dac0_move_a_s7 dac0_move_a_s6 dac0_move_a_s5
+ dac0_move_a_s4 dac0_move_a_s3 dac0_move_a_s2 dac0_move_a_s1 dac0_move_a_2 dac0_move_a_1
+ dac0_move_a_0 dac0_move_b_s7 dac0_move_b_s6 dac0_move_b_s5 dac0_move_b_s4 dac0_move_b_s3
+ dac0_move_b_s2 dac0_move_b_s1 dac0_move_b_2 dac0_move_b_1 dac0_move_b_0 vdd 0 ib0 tap_half
xdecode1 t1_6 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5
+ dac1_keep_a_s4 dac1_keep_a_s3 dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1
+ dac1_keep_a_0 dac1_keep_b_s7 dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3
+ dac1_keep_b_s2 dac1_keep_b_s1 dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7
+ dac1_move_a_s6 dac1_move_a_s5 dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1
+ dac1_move_a_2 dac1_move_a_1 dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5
+ dac1_move_b_s4 dac1_move_b_s3 dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1
+ dac1_move_b_0 vdd 0 tap_decode
xtap1 x1p x1n s1p s1n dac1_keep_a_s7 dac1_keep_a_s6 dac1_keep_a_s5 dac1_keep_a_s4 dac1_keep_a_s3
+ dac1_keep_a_s2 dac1_keep_a_s1 dac1_keep_a_2 dac1_keep_a_1 dac1_keep_a_0 dac1_keep_b_s7
+ dac1_keep_b_s6 dac1_keep_b_s5 dac1_keep_b_s4 dac1_keep_b_s3 dac1_keep_b_s2 dac1_keep_b_s1
+ dac1_keep_b_2 dac1_keep_b_1 dac1_keep_b_0 dac1_move_a_s7 dac1_move_a_s6 dac1_move_a_s5
+ dac1_move_a_s4 dac1_move_a_s3 dac1_move_a_s2 dac1_move_a_s1 dac1_move_a_2 dac1_move_a_1
+ dac1_move_a_0 dac1_move_b_s7 dac1_move_b_s6 dac1_move_b_s5 dac1_move_b_s4 dac1_move_b_s3
+ dac1_move_b_s2 dac1_move_b_s1 dac1_move_b_2 dac1_move_b_1 dac1_move_b_0 vdd 0 ib1 tap
xdecode2 t2_6 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5
+ dac2_keep_a_s4 dac2_keep_a_s3 dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1
+ dac2_keep_a_0 dac2_keep_b_s7 dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3
+ dac2_keep_b_s2 dac2_keep_b_s1 dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7
+ dac2_move_a_s6 dac2_move_a_s5 dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1
+ dac2_move_a_2 dac2_move_a_1 dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5
+ dac2_move_b_s4 dac2_move_b_s3 dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1
+ dac2_move_b_0 vdd 0 tap_decode
xtap2 x2p x2n s2p s2n dac2_keep_a_s7 dac2_keep_a_s6 dac2_keep_a_s5 dac2_keep_a_s4 dac2_keep_a_s3
+ dac2_keep_a_s2 dac2_keep_a_s1 dac2_keep_a_2 dac2_keep_a_1 dac2_keep_a_0 dac2_keep_b_s7
+ dac2_keep_b_s6 dac2_keep_b_s5 dac2_keep_b_s4 dac2_keep_b_s3 dac2_keep_b_s2 dac2_keep_b_s1
+ dac2_keep_b_2 dac2_keep_b_1 dac2_keep_b_0 dac2_move_a_s7 dac2_move_a_s6 dac2_move_a_s5
+ dac2_move_a_s4 dac2_move_a_s3 dac2_move_a_s2 dac2_move_a_s1 dac2_move_a_2 dac2_move_a_1
+ dac2_move_a_0 dac2_move_b_s7 dac2_move_b_s6 dac2_move_b_s5 dac2_move_b_s4 dac2_move_b_s3
+ dac2_move_b_s2 dac2_move_b_s1 dac2_move_b_2 dac2_move_b_1 dac2_move_b_0 vdd 0 ib2 tap_half
xsum sump sumn outp outn pg pg vdds 0 ibs sum_sf
cwsump sump 0 30f
cwsumn sumn 0 30f
vm0p sump s0p 0
vm0n sumn s0n 0
vm1p sump s1p 0
vm1n sumn s1n 0
vm2p sump s2p 0
vm2n sumn s2n 0
vms vdd vdds 0

* comparator input
vcmp vc 0 1.2
xlp vc outp vc vc sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xln vc outn vc vc sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
clp outp 0 10f
cln outn 0 10f

.control
set num_threads=1
foreach sign 0 1
foreach code 0 32 63
  alterparam m0=$code
  alterparam m1=$code
  alterparam m2=$code
  alterparam s0=$sign
  alterparam s1=$sign
  alterparam s2=$sign
  reset
  op
  set case = s{$sign}_c{$code}

  * dac units
  let dac_min = 1e3
  foreach tapn 0 1 2
    foreach unit a_s7_1 a_s7_2 b_s7_1 b_s7_2 a_s1_1 a_s1_2 b_s1_1 b_s1_2 a_2_1 a_2_2 b_2_1 b_2_2 a_1_1 a_1_2 b_1_1 b_1_2 a_0_1 a_0_2 b_0_1 b_0_2
      let margin = 1000*(v(xtap{$tapn}.unit_{$unit}) - @m.xtap{$tapn}.xmunit_{$unit}.msky130_fd_pr__nfet_01v8[vdsat])
      echo {$case}_tap{$tapn}_unit_{$unit}_mv = $&margin
      if margin < dac_min
        let dac_min = margin
      end
    end
  end
  echo {$case}_dac_min_mv = $&dac_min

  * pair devices, an off pair reads large
  foreach tapn 0 1 2
    let margin = 1000*(v(sumn) - v(xtap{$tapn}.tail_p1) - @m.xtap{$tapn}.xmp1.msky130_fd_pr__nfet_01v8[vdsat])
    echo {$case}_tap{$tapn}_mp1_mv = $&margin
    let margin = 1000*(v(sump) - v(xtap{$tapn}.tail_n1) - @m.xtap{$tapn}.xmn1.msky130_fd_pr__nfet_01v8[vdsat])
    echo {$case}_tap{$tapn}_mn1_mv = $&margin
  end

  * sum_sf
  let margin = 1000*(v(vdd) - v(sump) - abs(@m.xsum.xmpp.msky130_fd_pr__pfet_01v8[vdsat]))
  echo {$case}_sum_mpp_mv = $&margin
  let margin = 1000*(v(vdd) - v(sumn) - abs(@m.xsum.xmpn.msky130_fd_pr__pfet_01v8[vdsat]))
  echo {$case}_sum_mpn_mv = $&margin
  let margin = 1000*(v(outp) - @m.xsum.xmkp.msky130_fd_pr__nfet_01v8[vdsat])
  echo {$case}_sum_mkp_mv = $&margin
  let margin = 1000*(v(xsum.ea_tail) - @m.xsum.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
  echo {$case}_sum_mtail_mv = $&margin
  let margin = 1000*(v(xsum.ea_out) - @m.xsum.xmdn.msky130_fd_pr__nfet_01v8[vdsat])
  echo {$case}_sum_mdn_mv = $&margin
  let margin = 1000*(v(xsum.vref_mirror) - @m.xsum.xmvd.msky130_fd_pr__nfet_01v8[vdsat])
  echo {$case}_sum_mvd_mv = $&margin

  * keep switch drop, segment 7
  if $sign = 0
    let drop = 1000*(v(xtap1.tail_p1) - v(xtap1.unit_a_s7_1))
    echo {$case}_tap1_switch_a_s7_mv = $&drop
  end

  * currents and levels
  let tap0_ma = 1000*(i(vm0p) + i(vm0n) + i(vrb))
  let tap1_ma = 1000*(i(vm1p) + i(vm1n) + i(vrb))
  let tap2_ma = 1000*(i(vm2p) + i(vm2n) + i(vrb))
  let sum_ma = 1000*(i(vms) + i(vrb)) - 1000*(i(vm0p) + i(vm0n) + i(vm1p) + i(vm1n) + i(vm2p) + i(vm2n))
  let pfet_share = 1000*(@m.xsum.xmpp.msky130_fd_pr__pfet_01v8[id] + @m.xsum.xmpn.msky130_fd_pr__pfet_01v8[id])/(tap0_ma + tap1_ma + tap2_ma - 3000*i(vrb))
  let sum_cm = (v(sump) + v(sumn))/2
  let sum_cm_error_mv = 1000*(sum_cm - 0.815*v(vdd))
  let out_cm = (v(outp) + v(outn))/2
  let pg = v(pg)
  let iu_ua = 1e6*i(vrb)
  echo {$case}_tap0_ma = $&tap0_ma
  echo {$case}_tap1_ma = $&tap1_ma
  echo {$case}_tap2_ma = $&tap2_ma
  echo {$case}_sum_ma = $&sum_ma
  echo {$case}_pfet_share = $&pfet_share
  echo {$case}_sum_cm = $&sum_cm
  echo {$case}_sum_cm_error_mv = $&sum_cm_error_mv
  echo {$case}_out_cm = $&out_cm
  echo {$case}_pg = $&pg
  echo {$case}_iu_ua = $&iu_ua
end
end
.endc
.end
