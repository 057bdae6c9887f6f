levels: smallest Vds - Vdsat of the tails, DAC units, cascodes, pairs and load sources, trim codes 16, 0 and 31, both ranges, mean, peak, trough and dark input
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice
.options klu noopiter

.param iphoto=20u
ipd pdb inp dc {iphoto}

* peak-to-peak input of each range in ua, raised by the input range record
.param input_800=40 input_200=10
.csparam peak_800={input_800}
.csparam peak_200={input_200}

.control
set num_threads=1
set nfets = ( xpa.xtail xpa.xmp xpa.xmn xtia.xm3p xtia.xm3n xtia.xm6p xtia.xm6n xtia.xm1p xtia.xm1n xline.xapc1.xts xline.xapc1.xtf xline.xapc1.xcp xline.xapc1.xcn xline.xapc1.xsp xline.xapc1.xsn xline.xapc1.xfp xline.xapc1.xfn xline.xapc2.xts xline.xapc2.xtf xline.xapc2.xcp xline.xapc2.xcn xline.xapc2.xsp xline.xapc2.xsn xline.xapc2.xfp xline.xapc2.xfn xline.xapc3.xts xline.xapc3.xtf xline.xapc3.xcp xline.xapc3.xcn xline.xapc3.xsp xline.xapc3.xsn xline.xapc3.xfp xline.xapc3.xfn xline.xapc4.xts xline.xapc4.xtf xline.xapc4.xcp xline.xapc4.xcn xline.xapc4.xsp xline.xapc4.xsn xline.xapc4.xfp xline.xapc4.xfn xline.xtrim1a.xb0u0 xline.xtrim1a.xb4u0 xline.xtrim1b.xb4u0 xline.xdmt xtap0.xmp1 xtap0.xmp2 xtap0.xmn1 xtap0.xmn2 xtap0.xmunit_a_s7_1 xtap0.xmunit_b_s7_1 xtap0.xmunit_a_0_1 xtap0.xmunit_b_0_1 xtap1.xmp1 xtap1.xmp2 xtap1.xmn1 xtap1.xmn2 xtap1.xmunit_a_s7_1 xtap1.xmunit_b_s7_1 xtap1.xmunit_a_0_1 xtap1.xmunit_b_0_1 xtap2.xmp1 xtap2.xmp2 xtap2.xmn1 xtap2.xmn2 xtap2.xmunit_a_s7_1 xtap2.xmunit_b_s7_1 xtap2.xmunit_a_0_1 xtap2.xmunit_b_0_1 xsum.xmkp xsum.xmkn xsum.xmfp xsum.xmfn xsum.xmtail )
set pfets = ( xbias.xmo1 xbias.xmo2 xbias.xmo3 xbias.xmo4 xbias.xmo5 xbias.xmo6 xbias.xmpt xbias.xmpp xtia.xm4p xtia.xm4n xsum.xmpp xsum.xmpn )

* inp current at the mean, the peak and the trough with the mean on inn, then both inputs dark,
* at the mid trim code and at both ends. the range sets the tap codes through parameters, so it
* takes a reset; the trim code is a source and is stepped by alter, and each trim code solves
* its operating point once, cold, and steps the input currents from it in a dc sweep: ipd over
* 0, mean and peak within idum over 0 and mean. of its six points, 4 (mean, mean), 5 (peak,
* mean), 3 (0, mean) and 0 (dark) are the input states, in that order.
foreach range 1 0
  alterparam rng = $range
  reset
  * a reset clears the save list, so each range saves every device's vds, vdsat and id again
  foreach device $nfets
    save @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id]
  end
  foreach device $pfets
    save @m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
  end
  if $range = 1
    let peak = peak_800
  else
    let peak = peak_200
  end
  let mean = peak / 2
  set peak = $&peak
  set mean = $&mean
  foreach trim 16 0 31
    alter vtrimcode dc = $trim
    dc ipd 0 {$peak}u {$mean}u idum 0 {$mean}u {$mean}u
    foreach point 4 5 3 0
      if $point = 0
        set inn = 0
      else
        set inn = $mean
      end
      if $point = 4
        set inp = $mean
      end
      if $point = 5
        set inp = $peak
      end
      if $point < 4
        set inp = 0
      end

      let worst = 1e3
      * a tap pair whose dac units have all moved to the other pair carries no current and has
      * no saturation to keep, so devices under 1 ua are passed over
      foreach device $nfets
        let vds = @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds]
        let vdsat = @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
        let id = @m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[id]
        let margin = (abs(vds[$point]) - abs(vdsat[$point])) * 1e3
        if abs(id[$point]) < 1e-6
          let margin = 1e3
        end
        if margin < worst
          let worst = margin
          set worst_device = $device
        end
      end
      foreach device $pfets
        let vds = @m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds]
        let vdsat = @m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat]
        let margin = (abs(vds[$point]) - abs(vdsat[$point])) * 1e3
        if margin < worst
          let worst = margin
          set worst_device = $device
        end
      end
      echo "min_margin_mv = $&worst"
      echo "# trim $trim, rng $range, inp $inp uA, inn $inn uA, smallest margin at $worst_device"
    end
  end
end
.endc
.end
