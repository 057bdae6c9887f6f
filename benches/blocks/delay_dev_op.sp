delay line operating point and trim
.include cells/delay_line.spice

.param vd={0.185*vdd} vcm={vdd-vd}
vdd vdd 0 {vdd}

* unit bias current i_u = v_d / r_b
vrb rb 0 {vd}
xrb rb 0 0 sky130_fd_pr__res_high_po w=1 l=50
fib ib 0 vrb 1

* codes through 1 kohm
.param cb2=1 cb1=0 cb0=0
vbank2 c2 0 {cb2*vdd}
vbank1 c1 0 {cb1*vdd}
vbank0 c0 0 {cb0*vdd}
rbank2 c2 bank_2 1k
rbank1 c1 bank_1 1k
rbank0 c0 bank_0 1k
.param ct4=1 ct3=0 ct2=0 ct1=0 ct0=0
vtrim4 d4 0 {ct4*vdd}
rtrim4 d4 trim_4 1k
vtrim3 d3 0 {ct3*vdd}
rtrim3 d3 trim_3 1k
vtrim2 d2 0 {ct2*vdd}
rtrim2 d2 trim_2 1k
vtrim1 d1 0 {ct1*vdd}
rtrim1 d1 trim_1 1k
vtrim0 d0 0 {ct0*vdd}
rtrim0 d0 trim_0 1k

* source, 1 kohm and 30 fF per side
vsp sp 0 {vcm}
vsn sn 0 {vcm}
rsp sp x0p 1k
rsn sn x0n 1k
csp x0p 0 30f
csn x0n 0 30f

xline x0p x0n x1p x1n x2p x2n bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 vdd 0 ib delay_line

.control
set num_threads=1
* margins read devices by name, and names hold only in the schematic. run with --schematic once the line is drawn
op
let lowest = 1e3

* apc1
let lv = (v(xline.n1p)+v(xline.n1n))/2
echo "level_apc1_out_v = $&lv"
let lv = (v(xline.b1p)+v(xline.b1n))/2
echo "level_apc1_bank_v = $&lv"
let lv = v(xline.t1)
echo "level_apc1_tail_v = $&lv"
let m = (v(xline.t1)-0-@m.xline.xapc1.xts.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_tail_slow_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xapc1.fast)-0-@m.xline.xapc1.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_tail_fast_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b1n)-v(xline.t1)-@m.xline.xapc1.xsp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_pair_slow_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b1p)-v(xline.t1)-@m.xline.xapc1.xsn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_pair_slow_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n1p)-v(xline.xapc1.fast)-@m.xline.xapc1.xfp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_pair_fast_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n1n)-v(xline.xapc1.fast)-@m.xline.xapc1.xfn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_pair_fast_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n1p)-v(xline.xapc1.csp)-@m.xline.xapc1.xcp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_cascode_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n1n)-v(xline.xapc1.csn)-@m.xline.xapc1.xcn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc1_cascode_n_mv = $&m"
if m < lowest
  let lowest = m
end

* apc2
let lv = (v(x1p)+v(x1n))/2
echo "level_apc2_out_v = $&lv"
let lv = (v(xline.b2p)+v(xline.b2n))/2
echo "level_apc2_bank_v = $&lv"
let lv = v(xline.t2)
echo "level_apc2_tail_v = $&lv"
let m = (v(xline.t2)-0-@m.xline.xapc2.xts.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_tail_slow_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xapc2.fast)-0-@m.xline.xapc2.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_tail_fast_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b2n)-v(xline.t2)-@m.xline.xapc2.xsp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_pair_slow_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b2p)-v(xline.t2)-@m.xline.xapc2.xsn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_pair_slow_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x1p)-v(xline.xapc2.fast)-@m.xline.xapc2.xfp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_pair_fast_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x1n)-v(xline.xapc2.fast)-@m.xline.xapc2.xfn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_pair_fast_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x1p)-v(xline.xapc2.csp)-@m.xline.xapc2.xcp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_cascode_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x1n)-v(xline.xapc2.csn)-@m.xline.xapc2.xcn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc2_cascode_n_mv = $&m"
if m < lowest
  let lowest = m
end

* apc3
let lv = (v(xline.n3p)+v(xline.n3n))/2
echo "level_apc3_out_v = $&lv"
let lv = (v(xline.b3p)+v(xline.b3n))/2
echo "level_apc3_bank_v = $&lv"
let lv = v(xline.t3)
echo "level_apc3_tail_v = $&lv"
let m = (v(xline.t3)-0-@m.xline.xapc3.xts.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_tail_slow_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xapc3.fast)-0-@m.xline.xapc3.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_tail_fast_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b3n)-v(xline.t3)-@m.xline.xapc3.xsp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_pair_slow_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b3p)-v(xline.t3)-@m.xline.xapc3.xsn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_pair_slow_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n3p)-v(xline.xapc3.fast)-@m.xline.xapc3.xfp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_pair_fast_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n3n)-v(xline.xapc3.fast)-@m.xline.xapc3.xfn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_pair_fast_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n3p)-v(xline.xapc3.csp)-@m.xline.xapc3.xcp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_cascode_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.n3n)-v(xline.xapc3.csn)-@m.xline.xapc3.xcn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc3_cascode_n_mv = $&m"
if m < lowest
  let lowest = m
end

* apc4
let lv = (v(x2p)+v(x2n))/2
echo "level_apc4_out_v = $&lv"
let lv = (v(xline.b4p)+v(xline.b4n))/2
echo "level_apc4_bank_v = $&lv"
let lv = v(xline.t4)
echo "level_apc4_tail_v = $&lv"
let m = (v(xline.t4)-0-@m.xline.xapc4.xts.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_tail_slow_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xapc4.fast)-0-@m.xline.xapc4.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_tail_fast_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b4n)-v(xline.t4)-@m.xline.xapc4.xsp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_pair_slow_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b4p)-v(xline.t4)-@m.xline.xapc4.xsn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_pair_slow_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x2p)-v(xline.xapc4.fast)-@m.xline.xapc4.xfp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_pair_fast_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x2n)-v(xline.xapc4.fast)-@m.xline.xapc4.xfn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_pair_fast_n_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x2p)-v(xline.xapc4.csp)-@m.xline.xapc4.xcp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_cascode_p_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(x2n)-v(xline.xapc4.csn)-@m.xline.xapc4.xcn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_apc4_cascode_n_mv = $&m"
if m < lowest
  let lowest = m
end

* trim1a
let m = (v(xline.xtrim1a.pgate)-0-@m.xline.xtrim1a.xref.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_reference_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1a.unit0)-0-@m.xline.xtrim1a.xb0u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_bit0_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1a.unit1)-0-@m.xline.xtrim1a.xb1u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_bit1_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1a.unit2)-0-@m.xline.xtrim1a.xb2u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_bit2_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1a.unit3)-0-@m.xline.xtrim1a.xb3u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_bit3_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1a.unit4)-0-@m.xline.xtrim1a.xb4u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_bit4_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b1p)-0-@m.xline.xtrim1a.xfix.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1a_fixed_mv = $&m"
if m < lowest
  let lowest = m
end

* trim1b
let m = (v(xline.xtrim1b.pgate)-0-@m.xline.xtrim1b.xref.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_reference_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1b.unit0)-0-@m.xline.xtrim1b.xb0u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_bit0_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1b.unit1)-0-@m.xline.xtrim1b.xb1u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_bit1_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1b.unit2)-0-@m.xline.xtrim1b.xb2u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_bit2_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1b.unit3)-0-@m.xline.xtrim1b.xb3u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_bit3_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim1b.unit4)-0-@m.xline.xtrim1b.xb4u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_bit4_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b1p)-0-@m.xline.xtrim1b.xfix.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim1b_fixed_mv = $&m"
if m < lowest
  let lowest = m
end

* trim3
let m = (v(xline.xtrim3.pgate)-0-@m.xline.xtrim3.xref.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_reference_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim3.unit0)-0-@m.xline.xtrim3.xb0u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_bit0_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim3.unit1)-0-@m.xline.xtrim3.xb1u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_bit1_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim3.unit2)-0-@m.xline.xtrim3.xb2u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_bit2_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim3.unit3)-0-@m.xline.xtrim3.xb3u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_bit3_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.xtrim3.unit4)-0-@m.xline.xtrim3.xb4u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_bit4_mv = $&m"
if m < lowest
  let lowest = m
end
let m = (v(xline.b3p)-0-@m.xline.xtrim3.xfix.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_trim3_fixed_mv = $&m"
if m < lowest
  let lowest = m
end

* bias
let m = (v(xline.dtail)-0-@m.xline.xdmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_dummy_tail_mv = $&m"
if m < lowest
  let lowest = m
end
echo "margin_lowest_mv = $&lowest"
let supply = -i(vdd)*1e3
echo "current_ma = $&supply"

* trim at the output of apc1
alterparam ct4=0
alterparam ct3=0
alterparam ct2=0
alterparam ct1=0
alterparam ct0=0
reset
op
let off0 = (v(xline.n1p)-v(xline.n1n))*1e3
echo "offset_trim0_mv = $&off0"
set off0 = $&off0
alterparam ct4=0
alterparam ct3=1
alterparam ct2=1
alterparam ct1=1
alterparam ct0=1
reset
op
let off15 = (v(xline.n1p)-v(xline.n1n))*1e3
echo "offset_trim15_mv = $&off15"
set off15 = $&off15
alterparam ct4=1
alterparam ct3=0
alterparam ct2=0
alterparam ct1=0
alterparam ct0=0
reset
op
let off16 = (v(xline.n1p)-v(xline.n1n))*1e3
echo "offset_trim16_mv = $&off16"
set off16 = $&off16
alterparam ct4=1
alterparam ct3=0
alterparam ct2=0
alterparam ct1=0
alterparam ct0=1
reset
op
let off17 = (v(xline.n1p)-v(xline.n1n))*1e3
echo "offset_trim17_mv = $&off17"
set off17 = $&off17
alterparam ct4=1
alterparam ct3=1
alterparam ct2=1
alterparam ct1=1
alterparam ct0=1
reset
op
let off31 = (v(xline.n1p)-v(xline.n1n))*1e3
echo "offset_trim31_mv = $&off31"
set off31 = $&off31
let lsb = ($off17 - $off15)/2
echo "trim_lsb_mv = $&lsb"
.endc
.end
