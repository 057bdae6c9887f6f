* codes that the calibration printed in the sign-off run of 2026-12-20, until make codes rewrites this file
.param bank_code=2 tap0_code=-6 tap1_code=63 tap2_code=-33 tap1_200_code=54
