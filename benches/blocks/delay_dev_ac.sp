delay line ac at the eight bank codes
.include cells/delay_line.spice

.param vd={0.185*vdd} vcm={vdd-vd}
vdd vdd 0 {vdd}

* unit bias current i_u = v_d / r_b
vrb rb 0 {vd}
xrb rb 0 0 sky130_fd_pr__res_high_po w=1 l=50
fib ib 0 vrb 1

* codes through 1 kohm
.param bank_code=0
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
vbank2 c2 0 {vdd*bit(bank_code, 2)}
vbank1 c1 0 {vdd*bit(bank_code, 1)}
vbank0 c0 0 {vdd*bit(bank_code, 0)}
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
* counters are made before the first analysis so that they live in the const plot and every later plot sees them
let pi2 = 2*3.141592653589793*20e6
let code = 0
let cell = 0
let before = 0
while code < 8
  alterparam bank_code = $&code
  reset
  if code = 0
    op
    let supply = -i(vdd)*1e3
    echo "current_ma = $&supply"
  end

  * delay and gain at 20 mhz
  ac lin 1 20e6 20e6
  let stage0 = v(x0p)-v(x0n)
  let stage1 = v(xline.n1p)-v(xline.n1n)
  let stage2 = v(x1p)-v(x1n)
  let stage3 = v(xline.n3p)-v(xline.n3n)
  let stage4 = v(x2p)-v(x2n)
  let d01 = (cph(stage0) - cph(stage2))/pi2*1e9
  let d12 = (cph(stage2) - cph(stage4))/pi2*1e9
  echo "delay01_code{$&code}_ns = $&d01"
  echo "delay12_code{$&code}_ns = $&d12"
  let cell = 1
  while cell < 5
    let before = cell - 1
    let g = db(stage{$&cell}/stage{$&before})
    echo "gain_apc{$&cell}_code{$&code}_db = $&g"
    let cell = cell + 1
  end

  * output pole of each cell, -3 db from its low-frequency gain
  ac dec 20 1e8 3e10
  let f = real(frequency)
  let stage0 = v(x0p)-v(x0n)
  let stage1 = v(xline.n1p)-v(xline.n1n)
  let stage2 = v(x1p)-v(x1n)
  let stage3 = v(xline.n3p)-v(xline.n3n)
  let stage4 = v(x2p)-v(x2n)
  let cell = 1
  while cell < 5
    let before = cell - 1
    let h = db(stage{$&cell}/stage{$&before})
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
    echo "pole_apc{$&cell}_code{$&code}_ghz = $&fp"
    let cell = cell + 1
  end
  let code = code + 1
end
.endc
.end
