* codes of both ranges, chosen at tt
.param bank_code=3 trim_code=16
.param tap0_code=0 tap1_code=63 tap2_code=0 tap1_200_code=32
