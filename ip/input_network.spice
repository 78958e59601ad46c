* input and degeneration network, on-core part
.subckt hoatwin_input rfin tank gate base emit

* input tank capacitor, 1.39 pF, with lg at 3.6 GHz
xcg rfin tank cap_cmim w=30.4u l=30.4u

* dc block to the base, 3.3 pF, large against c_pi
xccouple gate base cap_cmim w=46.9u l=46.9u

* 0.24 pF across c_pi sets ft,eff, so the input is real and near 50 ohm at both centres
xcbe base emit cap_cmim w=12.7u l=12.7u
.ends hoatwin_input
