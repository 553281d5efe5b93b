* ENVELOPE STEPS
* 5 uA steps, about two thirds of the detector's mean current at P1dB at ff_hot,
* stand in for a step in the drive: first drawn from the mirror node, then from
* the detector's drain, where the path also holds the detector and its cascode.
ienvelope x1.xenv.mirror 0 dc 0 pulse(0 5u 100n 1n 1n 1 2)
idetector x1.xenv.detector_drain 0 dc 0 pulse(0 5u 300n 1n 1n 1 2)

* Time from each step until the CS gate has made 63 % of its move, and the boost
* current's move against the first step's.
.control
set num_threads=1
tran 0.1n 500n 0 0.1n
meas tran gate_before avg v(x1.gm) from=80n to=100n
meas tran gate_after avg v(x1.gm) from=280n to=300n
meas tran gate_last avg v(x1.gm) from=480n to=500n
meas tran boost_before avg i(v.x1.vboost) from=80n to=100n
meas tran boost_after avg i(v.x1.vboost) from=280n to=300n
let envelope_rise_mv = 1000*(gate_after - gate_before)
let boost_gain = (boost_after - boost_before)/5u
let gate_mark = gate_before + 0.632*(gate_after - gate_before)
meas tran envelope_mark when v(x1.gm)=$&gate_mark rise=1 from=100n
let envelope_tau_ns = 1e9*(envelope_mark - 100n)
let detector_mark = gate_after + 0.632*(gate_last - gate_after)
meas tran detector_point when v(x1.gm)=$&detector_mark rise=1 from=300n
let detector_tau_ns = 1e9*(detector_point - 300n)
let detector_rise_mv = 1000*(gate_last - gate_after)
echo "envelope_rise_mv = $&envelope_rise_mv"
echo "boost_gain = $&boost_gain"
echo "envelope_tau_ns = $&envelope_tau_ns"
echo "detector_rise_mv = $&detector_rise_mv"
echo "detector_tau_ns = $&detector_tau_ns"
.endc
