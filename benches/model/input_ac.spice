* transmitter level at its mean, one-pole channel, photodiode current
.param amplitude=40u
vbits bits 0 dc 0.5 ac 1
rchannel bits channel 1k
cchannel channel 0 636.6f
gpd pdb inp channel 0 {amplitude}
