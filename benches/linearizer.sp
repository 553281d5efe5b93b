digstack AM-PM with and without the linearizer
.option num_threads=1 interp method=gear
.include $ROOT/cells/pa.spice
.include $ROOT/cells/pa_nolin.spice
.include $ROOT/benches/supplies.spice

vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}

* The two amplifiers share the supplies and the ramped source, each behind its own 50 ohm.
x1 RFIN RFOUT VDD VDDPA 0 IREF PD pa
x2 RFIN2 RFOUT2 VDD VDDPA 0 IREF2 PD pa_nolin
vpd PD 0 0
rload RFOUT 0 50
rload2 RFOUT2 0 50
iref2 VDD IREF2 50u
rref2 VDD IREF2 1meg
cref2 IREF2 0 1p

* RAMPED SOURCE
* Held at -25 dBm for 100 ns, then rising 0.4 dB per 100 ns to -3 dBm available.
.param f0=836.5e6 pstart=-25 rate=4e6 hold=100n
.param astart={sqrt(0.4*pow(10, pstart/10))}
bsource source 0 v = {astart}*pow(10, max(time-{hold}, 0)*{rate}/20)*sin(6.283185307179586*{f0}*time)
rsource source RFIN 50
rsource2 source RFIN2 50

.save v(source) v(RFOUT) v(RFOUT2) v(VDD) v(VDDPA) i(vvdd) i(vvddpa)

.control
set num_threads=1
set filetype=binary
let step = 1/(836.5e6*32)
let stop = 100e-9 + 22/4e6
tran $&step $&stop 0 10p
write linearizer.raw
.endc
.end
