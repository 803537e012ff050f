* Bench stimulus

* Reference and bias
* Feed the bias from VDD so that the supply current counts it. In a transient
* the bias starts at once when bias_late is zero, and otherwise rises over
* 1 us from bias_late on. Set bias to zero for a regulator without bias.
.subckt ldo_stimulus VDD VREF IBIAS bias=2u bias_late=0
.param start = {bias_late > 0 ? 0 : bias}
.param edge = {max(bias_late, 1n)}
Vref VREF 0 dc 0.6
Ibias VDD IBIAS dc {bias} pwl(0 {start} {edge} {start} {edge + 1u} {bias})
.ends ldo_stimulus

* Output capacitor with its series resistance
.subckt ldo_output VOUT esr=10m
Cout VOUT plate 1u
Resr plate 0 {esr}
.ends ldo_output
