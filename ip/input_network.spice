* input and degeneration network, on-core part
.subckt hoatwin_input rfin tank gate base emit

* input tank capacitor, with lg at 3.6 GHz
xcg rfin tank cap_cmim w=29.8u l=29.8u

* dc block to the base
xccouple gate base cap_cmim w=46.8u l=46.8u

* lowers ft,eff to about 27 GHz so the degeneration gives 50 ohm
xcbe base emit cap_cmim w=24.4u l=24.4u
.ends hoatwin_input
