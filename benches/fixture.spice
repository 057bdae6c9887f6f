* common testbench around coife: supply, code drivers, photodiode and comparator load
* bank and tap codes come from the corner's code file (benches/codes), which model.deck and
* the model's testbenches include; the trim stays at its mid code unless a testbench searches it
.param trim_code=16

.param rng=1
.param idc=20u
.param supply_start={vdd}
.param cpd=200f
.include benches/code_drive.spice

* supply, steady unless supply_start is altered
vdd vdd 0 dc {vdd} pwl(0 {supply_start} 1u {vdd})
.csparam supply={vdd}

* static codes. Each tap's code is the value of a source, which the range picks from the code
* parameters when the circuit is read, and which a testbench may step by alter
vrng srng 0 {vdd * rng}
rrng srng rng 1k
vtap0code tap0code 0 {rng > 0.5 ? tap0_code : 0}
vtap1code tap1code 0 {rng > 0.5 ? tap1_code : tap1_200_code}
vtap2code tap2code 0 {rng > 0.5 ? tap2_code : 0}
xtap0 tap0code tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0 code_drive
xtap1 tap1code tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 code_drive
xtap2 tap2code tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 code_drive
vbank2 sbank2 0 {vdd * bit(bank_code, 2)}
vbank1 sbank1 0 {vdd * bit(bank_code, 1)}
vbank0 sbank0 0 {vdd * bit(bank_code, 0)}
rbank2 sbank2 bank_2 1k
rbank1 sbank1 bank_1 1k
rbank0 sbank0 bank_0 1k
vtrimcode trimcode 0 {trim_code}
btrim4 strim4 0 v={vdd} * (floor((v(trimcode) + 0.5) / 16) - 2 * floor((v(trimcode) + 0.5) / 32))
btrim3 strim3 0 v={vdd} * (floor((v(trimcode) + 0.5) / 8) - 2 * floor((v(trimcode) + 0.5) / 16))
btrim2 strim2 0 v={vdd} * (floor((v(trimcode) + 0.5) / 4) - 2 * floor((v(trimcode) + 0.5) / 8))
btrim1 strim1 0 v={vdd} * (floor((v(trimcode) + 0.5) / 2) - 2 * floor((v(trimcode) + 0.5) / 4))
btrim0 strim0 0 v={vdd} * (floor((v(trimcode) + 0.5) / 1) - 2 * floor((v(trimcode) + 0.5) / 2))
rtrim4 strim4 trim_4 1k
rtrim3 strim3 trim_3 1k
rtrim2 strim2 trim_2 1k
rtrim1 strim1 trim_1 1k
rtrim0 strim0 trim_0 1k

* photodiode bias and capacitance, dummy restore current
vpdb pdb 0 {vdd + 0.7}
cpd inp pdb {cpd}
idum pdb inn dc {idc}

* comparator input pair and wire
vcmp cmp_vdd 0 {vdd}
icmp cmp_vdd cmp_tail 40u
xcmpp 0 outp cmp_tail cmp_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
xcmpn 0 outn cmp_tail cmp_vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
cwoutp outp 0 10f
cwoutn outn 0 10f
