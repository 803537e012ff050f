* LDO load step

* Supply and stimulus
Vdd VDD 0 dc {vdd}
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator and output capacitor
xdut VDD 0 VREF IBIAS VOUT ldo
xoutput VOUT ldo_output esr={esr}

* Load from 0 to 10 mA in 100 ns, held, and back in 100 ns
* The short form releases the load after 20 us and stops 25 us later. The
* full form for the datasheet sets t_stop 1 ms after the release.
.param t_step=5u t_hold=20u t_stop=50u t_max=20n esr=10m
Bload VOUT 0 I = v(load) * 1m
Vload load 0 pwl(0 0 {t_step} 0 {t_step + 100n} 10 {t_step + t_hold} 10 {t_step + t_hold + 100n} 0)

.tran 10n {t_stop} 0 {t_max}

.control

* Step the load
run

* Write the output and the load for the step script
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout) v(load)
.endc

.end
