* RC low-pass from VDD as a known rejection
*
* Set r and c with .param ahead of this deck. The gain from VDD to vout is
* 1 / (1 + j f / fc) with fc = 1 / (2 pi r c), so the rejection is
* 10 log10(1 + (f / fc)^2) dB.

Vdd vdd 0 dc 0 ac 1
r1 vdd vout {r}
c1 vout 0 {c}

.control
ac dec 20 1 100meg
let psr = v(vout) / v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psr.dat psr
.endc
