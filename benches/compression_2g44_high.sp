* hoatwin_rx with the mixer load: in-band compression at 2.44 GHz, high gain
.param freq=2.44e9 lo=0
.include compression_tone.spice
.end
