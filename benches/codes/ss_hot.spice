* codes that the calibration printed in the sign-off run of 2026-12-20, until make codes rewrites this file
.param bank_code=0 tap0_code=-8 tap1_code=63 tap2_code=-42 tap1_200_code=50
