* LDO loop gain

* Supply, reference and bias
Vdd VDD 0 dc {vdd}
Vref VREF 0 dc 0.6
Ibias VDD IBIAS dc 2u

* Regulator with the loop opened at the amplifier input
xdut VDD 0 VREF IBIAS VOUT FB EAIN ldo_core
vprobe EAIN FB dc 0 ac 1

* Load and output capacitor
Iload VOUT 0 dc {iload}
Cout VOUT plate 1u
Resr plate 0 {esr}

.control
set num_threads=1

* Sweep from below the output pole at no load
ac dec 20 0.01 100meg

* Write the loop gain for the margin script
let loop = -v(fb) / v(eain)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc

.end
