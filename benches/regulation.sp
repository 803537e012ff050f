* LDO load regulation

* Supply and stimulus
Vdd VDD 0 dc {vdd}
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator
xdut VDD 0 VREF IBIAS VOUT ldo

* Load points
* Step Vstep from 0 to 5 and map each step to one load current, so that a single
* .dc sweep visits 0, 10u, 100u, 1m, 5m and 10m in turn.
Vstep step 0 dc 0
Bload VOUT 0 I = pwl(v(step), 0, 0, 1, 10u, 2, 100u, 3, 1m, 4, 5m, 5, 10m)

.control

* Sweep the load
dc Vstep 0 5 1

* Report the output range and the slope from no load to 10 mA
let vout_min_v = vecmin(v(vout))
let vout_max_v = vecmax(v(vout))
let load_reg_mv_ma = (v(vout)[5] - v(vout)[0]) * 1e3 / 10
print vout_min_v vout_max_v load_reg_mv_ma
.endc

.end
