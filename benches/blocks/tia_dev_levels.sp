tia and bias operating levels, both ranges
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
set tia_nfets = ( xm1p xm2p xm6p xm3p xm1n xm6n xm3n xme1 xme2 xmb2 xmb3 xmb4 xmb8 )
set tia_pfets = ( xm4p xm4n xme4 xmb6 xmb9 )
set bias_nfets = ( xmna xmnb xmn2 )
set bias_pfets = ( xmpt xmpa xmpb xmpp xmo1 xmo2 xmp2 )
foreach mbps 800 200
  if $mbps = 200
    alter vrng dc=0
    alter iph dc=5u
    alter idc dc=5u
  end
  op

  * vds - vdsat, the amplifier diode xme3 is printed but not judged
  let tia_lowest = 1e3
  foreach device $tia_nfets
    let margin = 1000*(abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xdut.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "mt_{$device} = $&margin"
    if margin < tia_lowest
      let tia_lowest = margin
    end
  end
  foreach device $tia_pfets
    let margin = 1000*(abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "mt_{$device} = $&margin"
    if margin < tia_lowest
      let tia_lowest = margin
    end
  end
  let margin = 1000*(abs(@m.xdut.xme3.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xdut.xme3.msky130_fd_pr__pfet_01v8[vdsat]))
  echo "mt_xme3 = $&margin"
  let bias_lowest = 1e3
  foreach device $bias_nfets
    let margin = 1000*(abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vds])-abs(@m.xbias.{$device}.msky130_fd_pr__nfet_01v8[vdsat]))
    echo "mb_{$device} = $&margin"
    if margin < bias_lowest
      let bias_lowest = margin
    end
  end
  foreach device $bias_pfets
    let margin = 1000*(abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vds])-abs(@m.xbias.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    echo "mb_{$device} = $&margin"
    if margin < bias_lowest
      let bias_lowest = margin
    end
  end

  * levels
  let level = v(x0n)
  echo "vcm{$mbps}_v = $&level"
  let level = 1000*(v(x0n)-v(xdut.ncm))
  echo "vcm_err{$mbps}_mv = $&level"
  let level = v(vr)
  echo "vr{$mbps}_v = $&level"
  let level = v(inp)
  echo "vin{$mbps}_v = $&level"
  let level = v(xdut.tailp)
  echo "tail{$mbps}_v = $&level"
  let level = 1000*(v(x0p)-v(x0n))
  echo "offset{$mbps}_mv = $&level"
  echo "tia_margin{$mbps}_mv = $&tia_lowest"
  echo "bias_margin{$mbps}_mv = $&bias_lowest"
end
.endc
.end
