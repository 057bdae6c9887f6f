delay line ac at the eight bank codes
.include cells/delay_line.spice

.param vd={0.185*vdd} vcm={vdd-vd}
vdd vdd 0 {vdd}

* unit bias current i_u = v_d / r_b
vrb rb 0 {vd}
xrb rb 0 0 sky130_fd_pr__res_high_po w=1 l=50
fib ib 0 vrb 1

* codes through 1 kohm
.param cb2=0 cb1=0 cb0=0
vbank2 c2 0 {cb2*vdd}
vbank1 c1 0 {cb1*vdd}
vbank0 c0 0 {cb0*vdd}
rbank2 c2 bank_2 1k
rbank1 c1 bank_1 1k
rbank0 c0 bank_0 1k
vtrim4 d4 0 {vdd}
rtrim4 d4 trim_4 1k
rtrim3 0 trim_3 1k
rtrim2 0 trim_2 1k
rtrim1 0 trim_1 1k
rtrim0 0 trim_0 1k

* source, 1 kohm and 30 fF per side
vsp sp 0 dc {vcm} ac 0.5
vsn sn 0 dc {vcm} ac -0.5
rsp sp x0p 1k
rsn sn x0n 1k
csp x0p 0 30f
csn x0n 0 30f

xline x0p x0n x1p x1n x2p x2n bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 vdd 0 ib delay_line

* tap input stand-ins, drains on their own supply
vtap vtap 0 {vdd}
xt0p vtap x0p t0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt0n vtap x0n t0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
it0 t0 0 100u
xt1p vtap x1p t1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xt1n vtap x1n t1 0 sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
it1 t1 0 200u
xt2p vtap x2p t2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xt2n vtap x2n t2 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
it2 t2 0 100u

.control
set num_threads=1
let pi2 = 2*3.141592653589793*20e6

* code 0
alterparam cb2=0
alterparam cb1=0
alterparam cb0=0
reset
op
let supply = -i(vdd)*1e3
echo "current_ma = $&supply"
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code0_ns = $&d01"
echo "delay12_code0_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code0_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code0_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code0_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code0_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code0_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code0_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code0_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code0_ghz = $&fp"

* code 1
alterparam cb2=0
alterparam cb1=0
alterparam cb0=1
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code1_ns = $&d01"
echo "delay12_code1_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code1_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code1_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code1_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code1_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code1_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code1_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code1_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code1_ghz = $&fp"

* code 2
alterparam cb2=0
alterparam cb1=1
alterparam cb0=0
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code2_ns = $&d01"
echo "delay12_code2_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code2_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code2_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code2_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code2_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code2_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code2_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code2_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code2_ghz = $&fp"

* code 3
alterparam cb2=0
alterparam cb1=1
alterparam cb0=1
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code3_ns = $&d01"
echo "delay12_code3_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code3_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code3_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code3_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code3_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code3_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code3_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code3_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code3_ghz = $&fp"

* code 4
alterparam cb2=1
alterparam cb1=0
alterparam cb0=0
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code4_ns = $&d01"
echo "delay12_code4_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code4_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code4_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code4_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code4_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code4_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code4_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code4_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code4_ghz = $&fp"

* code 5
alterparam cb2=1
alterparam cb1=0
alterparam cb0=1
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code5_ns = $&d01"
echo "delay12_code5_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code5_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code5_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code5_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code5_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code5_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code5_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code5_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code5_ghz = $&fp"

* code 6
alterparam cb2=1
alterparam cb1=1
alterparam cb0=0
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code6_ns = $&d01"
echo "delay12_code6_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code6_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code6_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code6_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code6_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code6_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code6_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code6_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code6_ghz = $&fp"

* code 7
alterparam cb2=1
alterparam cb1=1
alterparam cb0=1
reset
ac lin 1 20e6 20e6
let d01 = (cph(v(x0p)-v(x0n)) - cph(v(x1p)-v(x1n)))/pi2*1e9
let d12 = (cph(v(x1p)-v(x1n)) - cph(v(x2p)-v(x2n)))/pi2*1e9
echo "delay01_code7_ns = $&d01"
echo "delay12_code7_ns = $&d12"
let g = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
echo "gain_apc1_code7_db = $&g"
let g = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
echo "gain_apc2_code7_db = $&g"
let g = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
echo "gain_apc3_code7_db = $&g"
let g = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
echo "gain_apc4_code7_db = $&g"
ac dec 20 1e8 3e10
let f = real(frequency)
let h = db((v(xline.n1p)-v(xline.n1n))/(v(x0p)-v(x0n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc1_code7_ghz = $&fp"
let h = db((v(x1p)-v(x1n))/(v(xline.n1p)-v(xline.n1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc2_code7_ghz = $&fp"
let h = db((v(xline.n3p)-v(xline.n3n))/(v(x1p)-v(x1n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc3_code7_ghz = $&fp"
let h = db((v(x2p)-v(x2n))/(v(xline.n3p)-v(xline.n3n)))
let edge = h[0] - 3
let k = 1
let fp = 0
while k < length(h)
  if h[k] < edge
    let fp = f[k-1]*(f[k]/f[k-1])^((edge-h[k-1])/(h[k]-h[k-1]))/1e9
    break
  end
  let k = k + 1
end
echo "pole_apc4_code7_ghz = $&fp"
.endc
.end
