* hoatwin_rx with the mixer load: in-band compression at 5.25 GHz, high gain
.param freq=5.25e9 lo=0
.include compression_tone.spice
.end
