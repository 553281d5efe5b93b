digstack wake-up from power-down under a -15 dBm carrier
.option num_threads=1 interp
.include $ROOT/cells/pa.spice
.include $ROOT/benches/supplies.spice

* POWER-UP
* The supplies rise in 10 ns with PD high and the run starts from zero (uic),
* because the operating point with every stack off does not converge. Gear
* integration stalls on this start, so this bench keeps the trapezoidal rule.
vvdd VDD 0 pwl(0 0 10n {vdd})
vvddpa VDDPA 0 pwl(0 0 10n {vdd_pa})

x1 RFIN RFOUT VDD VDDPA 0 IREF PD pa
rload RFOUT 0 50

* POWER-DOWN RELEASED AT 50 NS
vpdsource pdsource 0 pwl(0 0 10n {vdd} 50n {vdd} 51n 0)
rpd pdsource PD 1k

* CARRIER
* 0.1125 V open circuit behind 50 ohm is -15 dBm available.
vsource source 0 sin(0 0.1125 836.5e6)
rsource source RFIN 50

.save v(source) v(RFOUT) v(PD)
.save v(x1.gd) v(x1.xdrv.g2) v(x1.xlin.mpg) v(x1.gm) v(x1.xmain.g2) v(x1.xmain.g3) v(x1.xmain.g4)

.control
set num_threads=1
set filetype=binary
let step = 1/(836.5e6*32)
tran $&step 1.06u 0 10p uic
write function.raw
.endc
.end
