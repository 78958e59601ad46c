* hoatwin_rx with the mixer load: in-band compression at 2.44 GHz, low gain
.param freq=2.44e9 lo=1
.include compression_tone.spice
.end
