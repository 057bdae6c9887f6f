* codes of both ranges, chosen at tt from the pulse response of each tap
.param bank_code=3 trim_code=16
.param tap0_code=12 tap1_code=63 tap2_code=-36 tap1_200_code=48
