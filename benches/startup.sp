startup: bias and common-mode levels 4 us after a 1 us supply ramp from 0 V
.include cells/delay_line.spice
.include cells/coife.spice
.include benches/fixture.spice
.include benches/dut.spice
.options klu noopiter

ipd pdb inp dc {idc}

.control
set num_threads=1
save xdut.xcore.xbias.vrb xdut.x0d xdut.xcore.sump xdut.xcore.sumn

* operating point on the steady supply
op
let reference_op = v(xdut.xcore.xbias.vrb)
let cm_op = v(xdut.x0d)
let sum_op = (v(xdut.xcore.sump) + v(xdut.xcore.sumn)) / 2
set op_plot = $curplot

* ramp from zero
alterparam supply_start=0
reset
tran 2n 5u 0 5n
meas tran reference_ramp find v(xdut.xcore.xbias.vrb) at=5u
meas tran cm_ramp find v(xdut.x0d) at=5u
meas tran sump_ramp find v(xdut.xcore.sump) at=5u
meas tran sumn_ramp find v(xdut.xcore.sumn) at=5u
let bias_ratio = reference_ramp / {$op_plot}.reference_op
let cm_ratio = cm_ramp / {$op_plot}.cm_op
let sum_ratio = (sump_ramp + sumn_ramp) / 2 / {$op_plot}.sum_op
echo "bias_ratio = $&bias_ratio"
echo "cm_ratio = $&cm_ratio"
echo "sum_ratio = $&sum_ratio"
.endc
.end
