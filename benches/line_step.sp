* LDO line step

* Supply from 1.2 to 1.3 V in 1 us, held, and back in 1 us
.param t_step=5u t_hold=20u t_stop=50u t_max=20n esr=10m iload=10m
Vdd VDD 0 dc {vdd} pwl(0 {vdd} {t_step} {vdd} {t_step + 1u} {vdd + 0.1} {t_step + t_hold} {vdd + 0.1} {t_step + t_hold + 1u} {vdd})
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator, load and output capacitor
xdut VDD 0 VREF IBIAS VOUT ldo
Iload VOUT 0 dc {iload}
xoutput VOUT ldo_output esr={esr}

.tran 10n {t_stop} 0 {t_max}

.control

* Step the supply
run

* Write the output and the supply for the step script
set wr_singlescale
set wr_vecnames
wrdata line.dat v(vout) v(vdd)
.endc

.end
