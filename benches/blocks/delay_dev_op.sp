delay line operating point and trim
.include cells/delay_line.spice

.param vd={0.185*vdd} vcm={vdd-vd}
vdd vdd 0 {vdd}

* unit bias current i_u = v_d / r_b
vrb rb 0 {vd}
xrb rb 0 0 sky130_fd_pr__res_high_po w=1 l=50
fib ib 0 vrb 1

* codes through 1 kohm
.param bank_code=4 trim_code=16
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vbank2 c2 0 {vdd*bit(bank_code, 2)}
vbank1 c1 0 {vdd*bit(bank_code, 1)}
vbank0 c0 0 {vdd*bit(bank_code, 0)}
rbank2 c2 bank_2 1k
rbank1 c1 bank_1 1k
rbank0 c0 bank_0 1k
vtrim4 d4 0 {vdd*bit(trim_code, 4)}
rtrim4 d4 trim_4 1k
vtrim3 d3 0 {vdd*bit(trim_code, 3)}
rtrim3 d3 trim_3 1k
vtrim2 d2 0 {vdd*bit(trim_code, 2)}
rtrim2 d2 trim_2 1k
vtrim1 d1 0 {vdd*bit(trim_code, 1)}
rtrim1 d1 trim_1 1k
vtrim0 d0 0 {vdd*bit(trim_code, 0)}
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

* cell outputs
let out1p = v(xline.n1p)
let out1n = v(xline.n1n)
let out2p = v(x1p)
let out2n = v(x1n)
let out3p = v(xline.n3p)
let out3n = v(xline.n3n)
let out4p = v(x2p)
let out4n = v(x2n)

* cells
foreach cell 1 2 3 4
  set apc = xline.xapc{$cell}
  let lv = (out{$cell}p + out{$cell}n)/2
  echo "level_apc{$cell}_out_v = $&lv"
  let lv = (v(xline.b{$cell}p) + v(xline.b{$cell}n))/2
  echo "level_apc{$cell}_bank_v = $&lv"
  let lv = v(xline.t{$cell})
  echo "level_apc{$cell}_tail_v = $&lv"
  let m = (v(xline.t{$cell}) - @m.{$apc}.xts.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_tail_slow_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (v({$apc}.fast) - @m.{$apc}.xtf.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_tail_fast_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (v(xline.b{$cell}n) - v(xline.t{$cell}) - @m.{$apc}.xsp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_pair_slow_p_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (v(xline.b{$cell}p) - v(xline.t{$cell}) - @m.{$apc}.xsn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_pair_slow_n_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (out{$cell}p - v({$apc}.fast) - @m.{$apc}.xfp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_pair_fast_p_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (out{$cell}n - v({$apc}.fast) - @m.{$apc}.xfn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_pair_fast_n_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (out{$cell}p - v({$apc}.csp) - @m.{$apc}.xcp.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_cascode_p_mv = $&m"
  if m < lowest
    let lowest = m
  end
  let m = (out{$cell}n - v({$apc}.csn) - @m.{$apc}.xcn.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_apc{$cell}_cascode_n_mv = $&m"
  if m < lowest
    let lowest = m
  end
end

* trim mirrors, apc3 carries the unused copy
foreach trim 1a 1b 3
  set mirror = xline.xtrim{$trim}
  let m = (v({$mirror}.pgate) - @m.{$mirror}.xref.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  echo "margin_trim{$trim}_reference_mv = $&m"
  if m < lowest
    let lowest = m
  end
  foreach bit 0 1 2 3 4
    let m = (v({$mirror}.unit{$bit}) - @m.{$mirror}.xb{$bit}u0.msky130_fd_pr__nfet_01v8[vdsat])*1e3
    echo "margin_trim{$trim}_bit{$bit}_mv = $&m"
    if m < lowest
      let lowest = m
    end
  end
  strcmp other $trim 3
  if $other = 0
    let m = (v(xline.b3p) - @m.{$mirror}.xfix.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  else
    let m = (v(xline.b1p) - @m.{$mirror}.xfix.msky130_fd_pr__nfet_01v8[vdsat])*1e3
  end
  echo "margin_trim{$trim}_fixed_mv = $&m"
  if m < lowest
    let lowest = m
  end
end

* bias
let m = (v(xline.dtail) - @m.xline.xdmt.msky130_fd_pr__nfet_01v8[vdsat])*1e3
echo "margin_dummy_tail_mv = $&m"
if m < lowest
  let lowest = m
end
echo "margin_lowest_mv = $&lowest"
let supply = -i(vdd)*1e3
echo "current_ma = $&supply"

* trim at the output of apc1
foreach code 0 15 16 17 31
  alterparam trim_code = $code
  reset
  op
  let offset = (v(xline.n1p) - v(xline.n1n))*1e3
  echo "offset_trim{$code}_mv = $&offset"
  set offset{$code} = $&offset
end
let lsb = ($offset17 - $offset15)/2
echo "trim_lsb_mv = $&lsb"
.endc
.end
