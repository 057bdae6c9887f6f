* device under test
xdut vdd 0 inp inn outp outn rng tap0_6 tap0_5 tap0_4 tap0_3 tap0_2 tap0_1 tap0_0 tap1_6 tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 tap2_6 tap2_5 tap2_4 tap2_3 tap2_2 tap2_1 tap2_0
+ bank_2 bank_1 bank_0 trim_4 trim_3 trim_2 trim_1 trim_0 coife
