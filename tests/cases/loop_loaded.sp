* Loaded two-pole loop behind the loop bench probe
*
* Set a0, p1 and p2 (poles in Hz) with .param ahead of this deck.
* This is loop_two_pole.sp with its second pole taken away from the
* network: the buffer drives FB through Ro = 1 kOhm, and Cin loads EAIN,
* as the gate of M1 loads the amplifier input, with Ro Cin = 1 / (2 pi p2).
*
* The gain stage and the buffer give -A, with A = a0 / (1 + s/p1), and Ro
* into Cin divides by 1 + s Ro Cin, so the loop gain is
* T = a0 / ((1 + s/p1) (1 + s/p2)), the loop of loop_two_pole.sp. With
* p2 = 70.71 kHz its margin is 45.08 degrees at 70.71 kHz.
*
* The voltage injection alone reads tv = A + s Ro Cin = A + s/p2, since
* Cin draws its current through the probe from Ro. Above p1,
* tv = j (f/p2 - 100 kHz / f) plus a real part of a0 (p1/f)^2. It falls
* through 0 dB where f/p2 - 100 kHz / f = -1, at 55.86 kHz with a margin
* of 90.18 degrees, dips to -57 dB near 84 kHz and rises through 0 dB
* again at 126.6 kHz, where f/p2 - 100 kHz / f = 1.
*
* The current injected into FB splits between Ro and Cin, so the share
* that enters EAIN is y = s Ro Cin / (1 + A + s Ro Cin), and the two
* readings combine to (tv (1 - y) - y) / (1 + y (tv + 1)) = T.

* Write 2 pi out, since numparam in ngspice 45 has no pi.
.param twopi = 6.283185307179586

vprobe eain fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* Inverting gain and first pole
eamp amp 0 eain 0 {-a0}
r1 amp pole1 1k
c1 pole1 0 {1 / (twopi * 1k * p1)}

* Buffer with its output resistance
ebuffer buffer 0 pole1 0 1
rout buffer fb 1k

* Amplifier input load
cin eain 0 {1 / (twopi * 1k * p2)}

.control
set num_threads=1

* Inject voltage, then current, as the loop bench does
ac dec 10 1 100meg
let tv = -v(fb)/v(eain)
set first = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 10 1 100meg
let tv = {$first}.tv
let share = -i(vprobe)

set wr_singlescale
set wr_vecnames
wrdata loop.dat tv share
.endc
