loop probe check
.param gain=1000 c2=1.5915p
* two-pole loop: amplifier from i to o with gain -A, poles by rc
e1 a 0 0 i {gain}
r1 a b 1k
c1 b 0 159.15n
e2 c 0 b 0 1
r2 c o 100
c2 o 0 {c2}
ri i 0 10k
vp i o dc 0 ac 1
ip 0 i dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
ac dec 20 1 10g
let vo1 = v(o)
let vi1 = v(i)
alter vp ac = 0
alter ip ac = 1
ac dec 20 1 10g
let ip2 = i(vp)
wrdata {table} ac1.vo1 ac1.vi1 ip2
.endc
.end
