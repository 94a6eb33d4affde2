loop gain of a two-pole loop with a known margin
* Two transconductors with poles at 100 Hz and 1 MHz, an inverting output
* through 1 kOhm, and a 2 kOhm load after the break, so that neither
* injection alone reads the loop gain.
g1 n1 0 b 0 1m
r1 n1 0 1meg
c1 n1 0 1.59155n
g2 n2 0 n1 0 1m
r2 n2 0 10k
c2 n2 0 15.9155p
eout o 0 n2 0 -1
rout o a 1k
rin b 0 2k

* probe the break
vprobe b a dc 0 ac 1
iprobe 0 a dc 0 ac 0

.control
* inject a voltage
ac dec 40 1 100meg
let va = v(a)
let vb = v(b)

* inject a current
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 40 1 100meg
let ib = -i(vprobe)

* keep the return ratios of both injections
let tv = -ac1.va / ac1.vb
let ti = (1 - ib) / ib
write loop.raw tv ti
.endc
.end
