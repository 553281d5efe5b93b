known sines for the measurement tests
.option num_threads=1 interp

* 0.5 V leading by 40 deg, 0.25 V lagging by 40 deg, in sin() phase
Va a 0 sin(0 0.5 836.5e6 0 0 40)
Vb b 0 sin(0 0.25 836.5e6 0 0 -40)
Ra a 0 1k
Rb b 0 1k

.control
set filetype=binary
let step = 1/(836.5e6*32)
let stop = 200/836.5e6
tran $&step $&stop 0 10p
write sines.raw v(a) v(b)
.endc
.end
