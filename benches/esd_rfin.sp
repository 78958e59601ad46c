* hoatwin_esd alone, capacitance at rfin at the operating bias

vdd vdd 0 {vdd}
xdut rfin vdd 0 hoatwin_esd

* rfin sits at 0 V in the ip, held there by lg and ls, so the source holds it at dc
vsource emf 0 dc 0 ac 1
rsource emf rfin 50

.control
optran 1 1 1 0 10u 0
op
if $sim_status <> 0
  echo "error: no dc operating point, no figures printed"
  quit 1
end

* capacitance from the imaginary part of the admittance at rfin, and its parallel resistance
ac lin 1 2.44g 2.44g
let c_rfin_2g44_ff = imag((v(emf) - v(rfin))/(50*v(rfin)))/(2*pi*2.44e9)*1e15
print c_rfin_2g44_ff
ac lin 1 5.25g 5.25g
let admittance = (v(emf) - v(rfin))/(50*v(rfin))
let c_rfin_5g25_ff = imag(admittance)/(2*pi*5.25e9)*1e15
let r_rfin_5g25_kohm = 1e-3/real(admittance)
print c_rfin_5g25_ff r_rfin_5g25_kohm
.endc
.end
