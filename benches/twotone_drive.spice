* SUPPLIES AND LOAD
vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}
vpd PD 0 0
rload RFOUT 0 50

* TWO TONES
* spacing apart about the carrier, each of open-circuit amplitude tone_amplitude,
* which the including deck sets with the run's length.
.param f0=836.5e6
.param f1={f0 - spacing/2} f2={f0 + spacing/2}
bsource source 0 v = {tone_amplitude}*(sin(6.283185307179586*{f1}*time) + sin(6.283185307179586*{f2}*time))
rsource source RFIN 50

.save v(source) v(RFOUT) v.x1.vboost#branch v(x1.gm)

* The including deck sets the method and step_max, the largest time step.
.csparam tmax={step_max}
.csparam stop={stop}

.control
set num_threads=1
set filetype=binary
* The 50 ps output grid holds the fifth harmonic, which the fit takes out.
tran 50p $&stop 0 $&tmax
write twotone.raw
.endc
