* LDO quiescent and ground current

* Supply and stimulus
Vdd VDD 0 dc {vdd}
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator and load
xdut VDD 0 VREF IBIAS VOUT ldo
Iload VOUT 0 dc 0

.control

* Measure the supply current at no load
op
let iq_ua = -i(Vdd) * 1e6
print iq_ua

* Measure the ground current at 10 mA
alter Iload dc = 10m
op
let ignd_10ma_ua = (-i(Vdd) - 10m) * 1e6
print ignd_10ma_ua
.endc

.end
