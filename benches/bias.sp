digstack small-signal time constants of the bias nodes
.option num_threads=1
.include $ROOT/cells/pa.spice
.include $ROOT/benches/supplies.spice

vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}

x1 RFIN RFOUT VDD VDDPA 0 IREF PD pa
vpd PD 0 0
rsource RFIN 0 50
rload RFOUT 0 50

* TEST CURRENTS
* One at a time. A node's time constant is 1/(2 pi f) at the frequency where its
* impedance has fallen 3 dB from its value at 10 kHz.
idriver_gate 0 x1.gd dc 0 ac 0
idriver_cascode 0 x1.xdrv.g2 dc 0 ac 0
ilinearizer_gate 0 x1.xlin.mpg dc 0 ac 0
imain_gate 0 x1.gm dc 0 ac 0
imain_gate2 0 x1.xmain.g2 dc 0 ac 0
imain_gate3 0 x1.xmain.g3 dc 0 ac 0
imain_gate4 0 x1.xmain.g4 dc 0 ac 0


.control
set num_threads=1
let tau_worst_ns = 0

* DRIVER GATE
alter @idriver_gate[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.gd))
let corner = z[0]/sqrt(2)
meas ac f_driver_gate when z=$&corner fall=1
let tau_driver_gate_ns = 1e9/(2*pi*f_driver_gate)
echo "tau_driver_gate_ns = $&tau_driver_gate_ns"
let tau_worst_ns = max(tau_worst_ns, tau_driver_gate_ns)
alter @idriver_gate[acmag] = 0

* DRIVER CASCODE
alter @idriver_cascode[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.xdrv.g2))
let corner = z[0]/sqrt(2)
meas ac f_driver_cascode when z=$&corner fall=1
let tau_driver_cascode_ns = 1e9/(2*pi*f_driver_cascode)
echo "tau_driver_cascode_ns = $&tau_driver_cascode_ns"
let tau_worst_ns = max(tau_worst_ns, tau_driver_cascode_ns)
alter @idriver_cascode[acmag] = 0

* LINEARIZER GATE
alter @ilinearizer_gate[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.xlin.mpg))
let corner = z[0]/sqrt(2)
meas ac f_linearizer_gate when z=$&corner fall=1
let tau_linearizer_gate_ns = 1e9/(2*pi*f_linearizer_gate)
echo "tau_linearizer_gate_ns = $&tau_linearizer_gate_ns"
let tau_worst_ns = max(tau_worst_ns, tau_linearizer_gate_ns)
alter @ilinearizer_gate[acmag] = 0

* MAIN GATE
alter @imain_gate[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.gm))
let corner = z[0]/sqrt(2)
meas ac f_main_gate when z=$&corner fall=1
let tau_main_gate_ns = 1e9/(2*pi*f_main_gate)
echo "tau_main_gate_ns = $&tau_main_gate_ns"
let tau_worst_ns = max(tau_worst_ns, tau_main_gate_ns)
alter @imain_gate[acmag] = 0

* MAIN GATE2
alter @imain_gate2[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.xmain.g2))
let corner = z[0]/sqrt(2)
meas ac f_main_gate2 when z=$&corner fall=1
let tau_main_gate2_ns = 1e9/(2*pi*f_main_gate2)
echo "tau_main_gate2_ns = $&tau_main_gate2_ns"
let tau_worst_ns = max(tau_worst_ns, tau_main_gate2_ns)
alter @imain_gate2[acmag] = 0

* MAIN GATE3
alter @imain_gate3[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.xmain.g3))
let corner = z[0]/sqrt(2)
meas ac f_main_gate3 when z=$&corner fall=1
let tau_main_gate3_ns = 1e9/(2*pi*f_main_gate3)
echo "tau_main_gate3_ns = $&tau_main_gate3_ns"
let tau_worst_ns = max(tau_worst_ns, tau_main_gate3_ns)
alter @imain_gate3[acmag] = 0

* MAIN GATE4
alter @imain_gate4[acmag] = 1
ac dec 40 10e3 2e9
let z = mag(v(x1.xmain.g4))
let corner = z[0]/sqrt(2)
meas ac f_main_gate4 when z=$&corner fall=1
let tau_main_gate4_ns = 1e9/(2*pi*f_main_gate4)
echo "tau_main_gate4_ns = $&tau_main_gate4_ns"
let tau_worst_ns = max(tau_worst_ns, tau_main_gate4_ns)
alter @imain_gate4[acmag] = 0

echo "tau_worst_ns = $&tau_worst_ns"
.endc

* ENVELOPE STEP
* Its own control section runs after the one above.
.include $ROOT/benches/envelope_step.spice
.end
