* LDO start-up

* Supply from 0 to 1.2 V in 10 us, with the bias on time or bias_late after it
* The short form brings the late bias 20 us after the supply starts and
* stops at 50 us. The full form for the datasheet sets bias_late and t_stop.
.param t_stop=50u t_max=20n bias=2u bias_late=20u esr=10m
Vdd VDD 0 dc {vdd} pwl(0 0 10u {vdd})
xstimulus VDD VREF IBIAS ldo_stimulus bias={bias} bias_late={bias_late}

* Regulator at no load, and output capacitor
xdut VDD 0 VREF IBIAS VOUT ldo
xoutput VOUT ldo_output esr={esr}

.tran 10n {t_stop} 0 {t_max}

.control
set wr_singlescale
set wr_vecnames

* Start with the bias late, then with the bias on time
run
wrdata startup_late.dat v(vout) v(vdd)
wrdata startup_late_nodes.dat v(xdut.xcore.vg) v(xdut.xcore.v1) v(xdut.xcore.n2) v(xdut.xcore.cg)
alterparam bias_late=0
reset
run
wrdata startup_present.dat v(vout) v(vdd)
.endc

.end
