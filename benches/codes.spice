* codes of both ranges, chosen at tt
.param bank=4 tap0=0 tap1=63 tap2=0 tap1_200=32 trim=16
