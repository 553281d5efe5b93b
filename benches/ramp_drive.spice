* SUPPLIES AND LOAD
vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}
vpd PD 0 0
rload RFOUT 0 50

* RAMPED SOURCE
* Held at -21 dBm for 100 ns, then rising 0.4 dB per 100 ns to -6 dBm available.
.param f0=836.5e6 pstart=-21 rate=4e6 hold=100n
.param astart={sqrt(0.4*pow(10, pstart/10))}
bsource source 0 v = {astart}*pow(10, max(time-{hold}, 0)*{rate}/20)*sin(6.283185307179586*{f0}*time)
rsource source RFIN 50

.save v(source) v(RFOUT) v(VDD) v(VDDPA) i(vvdd) i(vvddpa)

* The including deck sets the method and step_max, the largest time step.
.csparam tmax={step_max}

.control
set num_threads=1
set filetype=binary
let step = 1/(836.5e6*32)
let stop = 100e-9 + 15/4e6
tran $&step $&stop 0 $&tmax
write ramp.raw
.endc
