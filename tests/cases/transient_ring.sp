* Ringing regulator under a load step
*
* An ideal 1.0 V source feeds VOUT through 1 uH, with 1 uF and 2 Ohm across
* the output. The output impedance sL || R || 1/sC is zero at DC, so VOUT
* sits at 1.0 V with and without the load, and it rings at each load edge
* with w0 = 1 / sqrt(LC) = 1 Mrad/s and alpha = 1 / (2RC) = 0.25 per us.
* The 2 Ohm resistor draws 0.5 A from the source throughout, which leaves
* VOUT unmoved. The load steps from 0 to 10 mA in 10 ns at 5 us and back at
* 45 us.
*
* After the release VOUT rises by (I / C wd) exp(-alpha t) sin(wd t), with
* wd = sqrt(w0^2 - alpha^2) = 0.96825 Mrad/s. Its peak lies where
* tan(wd t) = wd / alpha = 3.8730, at t = 1.31812 / wd = 1.3613 us, where
* sin(wd t) = wd / w0. The overshoot is then I sqrt(L/C) exp(-alpha t)
* = 10 mV exp(-0.34034) = 10 mV 0.71153 = 7.115 mV above 1.0 V. The step
* up dips VOUT by the same 7.115 mV.

Vsource source 0 dc 1.0
Lout source vout 1u
Cout vout 0 1u
Rdamp vout 0 2
Bload vout 0 I = v(load) * 1m
Vload load 0 pwl(0 0 5u 0 5.01u 10 45u 10 45.01u 0)

.control
set num_threads=1
tran 10n 90u 0 10n
set wr_singlescale
set wr_vecnames
wrdata step.dat v(vout) v(load)
.endc
