* SUPPLIES AND LOAD
vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}
vpd PD 0 0
rload RFOUT 0 50

* STEPPED SOURCE AND FORCED BOOST
* Six drives, each open-circuit amplitude held until every bias node has settled
* to a few thousandths of a dB. The first hold is longer, because the run starts
* from the operating point with no RF. With each drive a current is forced into
* the main gate's bias node that takes the boost there to the wanted level: the
* level less the detector's own boost at that drive. The including deck sets
* level1 to level6 and force1 to force6.
.param f0=836.5e6 first_hold=150n hold=50n edge=1n
.param t1={first_hold} t2={first_hold + hold} t3={first_hold + 2*hold} t4={first_hold + 3*hold}
.param t5={first_hold + 4*hold} stop={first_hold + 5*hold}
vlevel level 0 pwl(0 {level1} {t1} {level1} {t1 + edge} {level2} {t2} {level2} {t2 + edge} {level3}
+ {t3} {level3} {t3 + edge} {level4} {t4} {level4} {t4 + edge} {level5} {t5} {level5} {t5 + edge} {level6}
+ {stop} {level6})
iforce 0 x1.boost pwl(0 {force1} {t1} {force1} {t1 + edge} {force2} {t2} {force2} {t2 + edge} {force3}
+ {t3} {force3} {t3 + edge} {force4} {t4} {force4} {t4 + edge} {force5} {t5} {force5} {t5 + edge} {force6}
+ {stop} {force6})
bsource source 0 v = v(level)*sin(6.283185307179586*{f0}*time)
rsource source RFIN 50

.save v(source) v(RFOUT) v.x1.vboost#branch

* The including deck sets the method and step_max, the largest time step.
.csparam tmax={step_max}
.csparam f0={f0}
.csparam stop={stop}

.control
set num_threads=1
set filetype=binary
let step = 1/(f0*32)
tran $&step $&stop 0 $&tmax
write grid.raw
.endc
