* LDO loop gain

* Supply and stimulus
Vdd VDD 0 dc {vdd}
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator with the loop opened at the amplifier input
xdut VDD 0 VREF IBIAS VOUT FB EAIN ldo_core
vprobe EAIN FB dc 0 ac 1

* Load and output capacitor
Iload VOUT 0 dc {iload}
xoutput VOUT ldo_output esr={esr}

.control

* Sweep from below the output pole at no load
ac dec 20 0.01 100meg

* Write the loop gain for the margin script
let loop = -v(fb) / v(eain)
set wr_singlescale
set wr_vecnames
wrdata loop.dat loop
.endc

.end
