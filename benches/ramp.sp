digstack slow input ramp for compression, AM-PM and PAE
.option num_threads=1 interp method=gear
.include $ROOT/cells/pa.spice
.include $ROOT/benches/supplies.spice

vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}

x1 RFIN RFOUT VDD VDDPA 0 IREF PD pa
vpd PD 0 0
rload RFOUT 0 50

* RAMPED SOURCE
* Held at -25 dBm for 100 ns, then rising 0.4 dB per 100 ns to -3 dBm available.
.param f0=836.5e6 pstart=-25 rate=4e6 hold=100n
.param astart={sqrt(0.4*pow(10, pstart/10))}
bsource source 0 v = {astart}*pow(10, max(time-{hold}, 0)*{rate}/20)*sin(6.283185307179586*{f0}*time)
rsource source RFIN 50

.save v(source) v(RFOUT) v(VDD) v(VDDPA) i(vvdd) i(vvddpa)
.save v(x1.gd) v(x1.dd) v(x1.xdrv.n1) v(x1.xdrv.g2)
.save v(x1.gm) v(x1.xmain.n1) v(x1.xmain.n2) v(x1.xmain.n3) v(x1.dm)
.save v(x1.xmain.g2) v(x1.xmain.g3) v(x1.xmain.g4)
.save v(x1.lin) v(x1.xlin.mpg)

.control
set num_threads=1
set filetype=binary
let step = 1/(836.5e6*32)
let stop = 100e-9 + 22/4e6
tran $&step $&stop 0 10p
write ramp.raw
.endc
.end
