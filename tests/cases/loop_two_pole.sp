* Two-pole loop behind the loop bench probe
*
* Set a0, p1 and p2 (poles in Hz) with .param ahead of this deck.
* The inverting gain stage reads EAIN and the network drives FB, as the
* error amplifier and the divider of ldo_core do, so -v(fb)/v(eain) is
* T = a0 / ((1 + s/p1) (1 + s/p2)). EAIN draws no current, so none of the
* current injected into FB enters it and the share is 0.

* Write 2 pi out, since numparam in ngspice 45 has no pi.
.param twopi = 6.283185307179586

vprobe eain fb dc 0 ac 1
iprobe 0 fb dc 0 ac 0

* Inverting gain and first pole
eamp amp 0 eain 0 {-a0}
r1 amp pole1 1k
c1 pole1 0 {1 / (twopi * 1k * p1)}

* Buffer and second pole
ebuffer buffer 0 pole1 0 1
r2 buffer fb 1k
c2 fb 0 {1 / (twopi * 1k * p2)}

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
