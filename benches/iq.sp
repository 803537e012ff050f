* LDO quiescent and ground current

* Supply, reference and bias
* Draw the bias from VDD so that the supply current includes it.
Vdd VDD 0 dc {vdd}
Vref VREF 0 dc 0.6
Ibias VDD IBIAS dc 2u

* Regulator and load
xdut VDD 0 VREF IBIAS VOUT ldo
Iload VOUT 0 dc 0

.control
set num_threads=1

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
