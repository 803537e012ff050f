* LDO supply rejection

* Supply with 1 V of ripple, and stimulus
Vdd VDD 0 dc {vdd} ac 1
xstimulus VDD VREF IBIAS ldo_stimulus

* Regulator, load and output capacitor
xdut VDD 0 VREF IBIAS VOUT ldo
Iload VOUT 0 dc {iload}
xoutput VOUT ldo_output esr={esr}

.control

* Print the output at the operating point
op
let vout_v = v(vout)
print vout_v

* Sweep from 1 Hz to 100 MHz
ac dec 20 1 100meg

* Write the gain from VDD to VOUT for the rejection script
let psr = v(vout) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psr.dat psr
.endc

.end
