* codes of both ranges, as the calibration picks them at tt (python3 -m model.calibrate)
.param bank_code=3 trim_code=16
.param tap0_code=-2 tap1_code=63 tap2_code=-37 tap1_200_code=53
