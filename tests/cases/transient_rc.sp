* First-order regulator under a load step
*
* A 1.0 V source behind 1 Ohm feeds 1 uF, so the output resistance is 1 Ohm
* and the time constant 1 us. The load steps from 0 to 10 mA in 100 ns at
* 5 us and back at 25 us. The output settles 10 mV low, without overshoot,
* to 1% of that in ln(100) time constants, 4.6 us after the edge.

Vsource source 0 dc 1.0
Rout source vout 1
Cout vout 0 1u
Bload vout 0 I = v(load) * 1m
Vload load 0 pwl(0 0 5u 0 5.1u 10 25u 10 25.1u 0)

.control
tran 10n 50u 0 20n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout) v(load)
.endc
