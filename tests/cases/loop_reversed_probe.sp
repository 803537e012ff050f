* Two-pole loop with the probe reversed
*
* Set a0, p1 and p2 (poles in Hz) with .param ahead of this deck.
* This is loop_two_pole.sp with the probe turned round in the loop: the
* gain stage reads FB and the network drives EAIN, so -v(fb)/v(eain)
* reads tv = 1/T. FB now draws no current, so all the current injected
* into it enters EAIN and the share is 1. The loop gain read is then
* (tv (1 - 1) - 1) / (1 + (tv + 1)) = -1 / (1/T + 2) = -T / (1 + 2T).
* At 1 Hz, T = 1000 at -0.57 degrees, so the reading is 0.4998 (-6.02 dB)
* at 180.0 degrees, a loop of positive feedback.

* Write 2 pi out, since numparam in ngspice 45 has no pi.
.param twopi = 6.283185307179586

vprobe eain fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* Inverting gain and first pole
eamp amp 0 fb 0 {-a0}
r1 amp pole1 1k
c1 pole1 0 {1 / (twopi * 1k * p1)}

* Buffer and second pole
ebuffer buffer 0 pole1 0 1
r2 buffer eain 1k
c2 eain 0 {1 / (twopi * 1k * p2)}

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
