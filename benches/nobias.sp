* LDO without bias

* Supply with the reference on and no bias current
Vdd VDD 0 dc {vdd}
xstimulus VDD VREF IBIAS ldo_stimulus bias=0

* Regulator at no load
xdut VDD 0 VREF IBIAS VOUT ldo

.control

* Hold the regulator without bias at its operating point
op
let vout_nobias_v = v(vout)
print vout_nobias_v
.endc

.end
