* transmitter bits, one-pole channel, photodiode current 0 to the amplitude
.param amplitude=40u
.include benches/stimulus/prbs7_800.spice
rchannel bits channel 1k
cchannel channel 0 636.6f
gpd pdb inp channel 0 {amplitude}
