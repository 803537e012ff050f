* Bench stimulus

* Reference and bias
* Feed the bias from VDD so that the supply current counts it.
.subckt ldo_stimulus VDD VREF IBIAS
Vref VREF 0 dc 0.6
Ibias VDD IBIAS dc 2u
.ends ldo_stimulus

* Output capacitor with its series resistance
.subckt ldo_output VOUT esr=10m
Cout VOUT plate 1u
Resr plate 0 {esr}
.ends ldo_output
