* hoatwin_rx with the mixer load: in-band compression at 5.25 GHz, low gain
.param freq=5.25e9 lo=1
.include compression_tone.spice
.end
