* hoatwin two-port noise parameters, output noise at seven noiseless source impedances
.include ../ip/coil.spice
.include ../ip/hoatwin.spice

* supply feed, as in the sparam bench
.param lfeed=1p rfeed=1m
vdd supply 0 {vdd}
lfeed supply feed {lfeed}
rfeed feed vdd {rfeed}
iref vdd iref 250u
xdut p1 p2 vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* source emf behind series r and l with c across port 1, all noiseless. the series r also
* carries the input's dc path to ground, as the 50 ohm port does in the other benches
vport1 e1 0 dc 0 ac 1
rsource e1 s1 50 noisy=0
lsource s1 p1 0
csource p1 0 0
rport2 p2 0 50 noisy=0

* sources spread around the smith chart from 1 to 8 GHz, the first one 50 ohm
.control
set filetype=ascii
set appendwrite
compose resistances values 50 25 100 25 100 100 50
compose inductances values 0 0 0 2n 3n 0 0
compose capacitances values 0 0 0 0 0 0.5p 1p

* one plot for each source in noise_sources.raw, with the source impedance seen from port 1
let source = 0
while source < length(resistances)
  alter rsource = resistances[source]
  alter lsource = inductances[source]
  alter csource = capacitances[source]
  noise v(p2) vport1 lin 701 1g 8g
  setplot previous
  let admittance = 1 / (@rsource[resistance] + j(2 * pi * frequency * @lsource[inductance])) + j(2 * pi * frequency * @csource[capacitance])
  let source_resistance = @rsource[resistance] + 0 * frequency
  let source_real = real(1 / admittance)
  let source_imaginary = imag(1 / admittance)
  write noise_sources.raw frequency inoise_spectrum onoise_spectrum source_resistance source_real source_imaginary
  setplot const
  let source = source + 1
end
.endc
.end
