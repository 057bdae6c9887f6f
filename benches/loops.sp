loops: loop gain of every feedback loop in both ranges, by double injection at its break
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.options klu noopiter

* receiver with its loop-break pairs brought out as LOOP_o (driving) and LOOP_i (driven)
xdut vdd 0 inp inn outp outn rng tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0 tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0
+ tiap_o tiap_i tian_o tian_i cm_o cm_i sum_o sum_i ref_o ref_i coife_core

ipd pdb inp dc {idc}

* probes: series source and shunt current at each break
vptiap tiap_i tiap_o dc 0 ac 0
iptiap 0 tiap_i dc 0 ac 0
vptian tian_i tian_o dc 0 ac 0
iptian 0 tian_i dc 0 ac 0
vpcm cm_i cm_o dc 0 ac 0
ipcm 0 cm_i dc 0 ac 0
vpsum sum_i sum_o dc 0 ac 0
ipsum 0 sum_i dc 0 ac 0
vpref ref_i ref_o dc 0 ac 0
ipref 0 ref_i dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
let range = 1
while range >= 0
  alterparam rng = $&range
  if range > 0
    alterparam idc = 20u
  else
    alterparam idc = 5u
  end
  reset

  foreach loop tiap tian cm sum ref
    * voltage injection, then current injection
    alter vp$loop ac = 1
    ac dec 20 1k 100g
    let vo = v({$loop}_o)
    let vi = v({$loop}_i)
    set voltage_plot = $curplot
    alter vp$loop ac = 0
    alter ip$loop ac = 1
    ac dec 20 1k 100g
    let ip = i(vp$loop)
    alter ip$loop ac = 0
    wrdata {$loop}_{$&range}.txt {$voltage_plot}.vo {$voltage_plot}.vi ip
  end

  let range = range - 1
end
.endc
.end
