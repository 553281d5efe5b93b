digstack small-signal S-parameters and stability
.option num_threads=1
.include $ROOT/cells/pa.spice
.include $ROOT/benches/supplies.spice

vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}

x1 RFIN RFOUT VDD VDDPA 0 IREF PD pa
vpd PD 0 0

* PORTS
* Each port source carries its own 50 ohm.
vport1 RFIN 0 dc 0 ac 1 portnum 1 z0 50
vport2 RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
* DIODE SERIES RESISTANCE
* Zeroed as in the ramp bench, whose drive file gives the reason and the checks
* (design notes, "Slower transients in the second phase").
altermod @x1.xmain.xdwell1:diodeint[rs]=0
altermod @x1.xmain.xdwell2:diodeint[rs]=0
altermod @x1.xmain.xdwell3:diodeint[rs]=0
altermod @x1.xmain.xdwell4:diodeint[rs]=0

* GAIN AT THE CARRIER
sp lin 1 836.5e6 836.5e6
let gain = db(S_2_1)
let s11 = db(S_1_1)
echo "gain_db = $&gain"
echo "s11_db = $&s11"

* STABILITY FROM 50 MHZ TO 6 GHZ
sp dec 100 50e6 6e9
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(delta)^2)/(2*mag(S_1_2*S_2_1))
let b1 = 1 + mag(S_1_1)^2 - mag(S_2_2)^2 - mag(delta)^2
let kmin = vecmin(k)
let b1min = vecmin(b1)
echo "k_min = $&kmin"
echo "b1_min = $&b1min"

* CURVES FOR THE DATASHEET
let s21_db = db(S_2_1)
let s11_db = db(S_1_1)
wrdata sparam.dat s21_db s11_db
.endc
.end
