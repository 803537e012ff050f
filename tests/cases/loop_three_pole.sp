* Three-pole loop behind the loop bench probe
*
* Set a0 and p (the pole in Hz, three times over) with .param ahead of
* this deck. The probe and the gain stage sit as in loop_two_pole.sp, so
* -v(fb)/v(eain) is T = a0 / (1 + s/p)^3 and the phase passes -180
* degrees inside the sweep. The share is 0, as in loop_two_pole.sp.

* Write 2 pi out, since numparam in ngspice 45 has no pi.
.param twopi = 6.283185307179586

vprobe eain fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* Inverting gain and first pole
eamp amp 0 eain 0 {-a0}
r1 amp pole1 1k
c1 pole1 0 {1 / (twopi * 1k * p)}

* Buffer and second pole
ebuffer1 buffer1 0 pole1 0 1
r2 buffer1 pole2 1k
c2 pole2 0 {1 / (twopi * 1k * p)}

* Buffer and third pole
ebuffer2 buffer2 0 pole2 0 1
r3 buffer2 fb 1k
c3 fb 0 {1 / (twopi * 1k * p)}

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
