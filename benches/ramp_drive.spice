* SUPPLIES AND LOAD
vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}
vpd PD 0 0
rload RFOUT 0 50

* RAMPED SOURCE
* Held at -40 dBm for the whole carrier cycles that fit in 100 ns, where the gain
* is the small-signal gain at every corner, then at -21 dBm for 100 ns, then
* rising 0.4 dB per 100 ns until 4 dB past the drive at which the gain has fallen
* 1 dB below the -40 dBm gain, and never past 0 dBm available. The step falls on
* a zero of the carrier.
.param f0=836.5e6 preference=-40 pstart=-21 rate=4e6 hold=100n
.param treference={floor(100e-9*f0)/f0} tramp={treference + hold}
.param areference={sqrt(0.4*pow(10, preference/10))} astart={sqrt(0.4*pow(10, pstart/10))}
bdrive drive 0 v = (time < {treference} ? {areference} : {astart}*pow(10, max(time-{tramp}, 0)*{rate}/20))*sin(6.283185307179586*{f0}*time)
vsmall source drive dc 0 ac 1
rsource source RFIN 50

.save v(source) v(RFOUT) v(VDD) v(VDDPA) i(vvdd) i(vvddpa) v.x1.vboost#branch

* The including deck sets the method and step_max, the largest time step.
.csparam tmax={step_max}
.csparam f0={f0}
.csparam tramp={tramp}

* STOP PAST COMPRESSION
* The run stops first at the end of the -40 dBm hold and takes the reference gain
* over its second half. It then pauses every 0.1 dB of drive (21 carrier cycles
* at 836.5 MHz) from the start of the ramp and compares the gain of the carrier
* over those cycles with the reference. Once it has fallen 1 dB, the run goes on
* for past dB of drive and ends there.
* The gain is that of the fundamental, as the post scripts take it, because the
* harmonics at RFOUT raise the whole power by about 0.2 dB near P1dB.
* Each pause is a stop after a count of output points, and the spent stop is
* deleted before the next is set. A stop on time would set a breakpoint that
* changes the time steps, and a spent stop fires again on each internal step
* before the next output point, each time writing a false sample. Every vector
* the loop sets is made before the run, so that none is written with the run.
.control
set num_threads=1
set filetype=binary
let step = 1/(f0*32)
let omega = 2*pi*f0
let stop = tramp + 21/4e6
let past = 4
let window = floor(25e-9*f0 + 0.5)*32
let hold_cycles = floor(100e-9*f0)
let first = floor(hold_cycles/2)*32
let next = hold_cycles*32
let ramp_first = floor(tramp/step + 0.5)
let last = 0
let from = 0
let reference = 0
let gain = 0
let compression = 0
let fallen = 0
let fall_dbm = 0
let end_dbm = 0
let failed = 0
stop after $&next
tran $&step $&stop 0 $&tmax
while 1
  let last = length(time) - 1
  if time[last] >= stop - step
    break
  end
  if last + 1 < next
    let failed = 1
    break
  end
  if fallen = 1
    break
  end
  if reference = 0
    let from = first
  else
    let from = last - window + 1
  end
  let gain = (mean(v(rfout)[from,last]*cos(omega*time[from,last]))^2 + mean(v(rfout)[from,last]*sin(omega*time[from,last]))^2)/(mean(v(source)[from,last]*cos(omega*time[from,last]))^2 + mean(v(source)[from,last]*sin(omega*time[from,last]))^2)
  if reference = 0
    let reference = gain
    let next = ramp_first + window
  else
    let compression = 10*log10(reference/gain)
    if compression >= 1
      let fallen = 1
      let fall_dbm = -21 + 4e6*(time[last] - tramp)
      let next = next + floor(past/(4e6*step))
    else
      let next = next + window
    end
  end
  delete all
  stop after $&next
  resume
end
let end_dbm = -21 + 4e6*(time[last] - tramp)
if fallen = 1
  echo ramp ends at $&end_dbm dBm available and its gain fell 1 dB at $&fall_dbm dBm
else
  echo ramp ends at $&end_dbm dBm available and its gain never fell 1 dB
end
if failed = 0
  write ramp.raw
else
  echo error: the run ended before the ramp compressed or reached its end
end

* SMALL-SIGNAL GAIN
* S21 at the carrier from the same operating point, against which the -40 dBm
* hold's gain is checked. vsmall carries the open-circuit source, so S21 is
* twice the load voltage. It runs last, because the loop's vectors live in the
* plot that is current before the transient.
ac lin 1 $&f0 $&f0
let s21 = db(2*v(rfout))
echo "s21_db = $&s21"
.endc
