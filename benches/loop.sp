* LDO loop gain

* Supply and stimulus
Vdd VDD 0 dc {vdd}
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator with the loop opened at the amplifier input
* Inject voltage with vprobe and current with iprobe at the same break, one
* at a time, since the gate of M1 draws current from FB near the crossover.
xdut VDD 0 VREF IBIAS VOUT FB EAIN ldo_core
vprobe EAIN FB dc 0 ac 1
iprobe 0 FB dc 0 ac 0

* Load and output capacitor
Iload VOUT 0 dc {iload}
xoutput VOUT ldo_output esr={esr}

.control

* Inject voltage, sweeping from below the output pole at no load
ac dec 20 0.01 100meg
let tv = -v(fb) / v(eain)
set first = $curplot

* Inject current and take the share that enters EAIN
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 0.01 100meg
let tv = {$first}.tv
let share = -i(vprobe)

* Write both vectors for the margin script
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv share
.endc

.end
