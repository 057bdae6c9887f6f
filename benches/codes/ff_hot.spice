* codes that the calibration printed in the sign-off run of 2026-12-20, until make codes rewrites this file
.param bank_code=5 tap0_code=0 tap1_code=63 tap2_code=-41 tap1_200_code=53
