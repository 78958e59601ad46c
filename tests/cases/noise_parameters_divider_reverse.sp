* resistive divider, shunt side on port 1, 290 K, noise at seven source impedances
.include networks.spice
.temp 16.85

xnet p2 p1 divider

vport1 e1 0 dc 0 ac 1
rsource e1 s1 50 noisy=0
lsource s1 p1 0
csource p1 0 0
rport2 p2 0 50 noisy=0

.control
set filetype=ascii
set appendwrite
compose resistances values 50 25 100 25 100 100 50
compose inductances values 0 0 0 2n 3n 0 0
compose capacitances values 0 0 0 0 0 0.5p 1p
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
