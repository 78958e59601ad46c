* hoatwin tones into the transistor core
.include run.spice

vdd vdd 0 {vdd}
iref vdd iref 250u
xdut rfin rfout vdd 0 iref en hoatwin

* en held high through its driver's output resistance
ven en_drive 0 {vdd}
ren en_drive en 1k

* tones, raised over the first 5 ns
btones emf 0 v = min(time/5e-09, 1)*(amplitude1*sin(6.283185307179586*frequency1*time) + amplitude2*sin(6.283185307179586*frequency2*time))
rsource emf rfin 50
rload rfout 0 50

.options method=gear reltol=1e-4

.control
save v(emf) v(rfout)

* gear damps the 5.25 GHz tank unless the step stays at 4 ps or less
tran 4e-12 $stop_time 0 4e-12
if $sim_status <> 0
  echo "error: transient failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata tones.txt v(emf) v(rfout)
.endc
.end
