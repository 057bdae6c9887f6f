* codes that the calibration printed in the sign-off run of 2026-12-20, until make codes rewrites this file
.param bank_code=6 tap0_code=10 tap1_code=63 tap2_code=-36 tap1_200_code=55
