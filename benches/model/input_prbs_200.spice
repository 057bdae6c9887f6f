* transmitter bits, one-pole channel, photodiode current 0 to the amplitude
.param amplitude=10u
.include benches/stimulus/prbs7_200.spice
rchannel bits channel 1k
cchannel channel 0 636.6f
gpd pdb inp channel 0 {amplitude}
