Known two tones for the tone-fit tests
.option num_threads=1 interp

* Node lower: tones of 1.0 V at 834.5 MHz (sin phase 30 deg) and 0.8 V at 838.5
* MHz (sin phase -50 deg), third-order products of 0.03 V at 830.5 MHz and 0.004
* V at 842.5 MHz, and a 0.3 V second harmonic at 1673 MHz. Node upper mirrors
* the tones and products about the carrier.
Vl1 l1 0 sin(0 1.0 834.5e6 0 0 30)
Vl2 l2 l1 sin(0 0.8 838.5e6 0 0 -50)
Vl3 l3 l2 sin(0 0.03 830.5e6 0 0 70)
Vl4 l4 l3 sin(0 0.004 842.5e6 0 0 -10)
Vl5 lower l4 sin(0 0.3 1673e6 0 0 0)
Vu1 u1 0 sin(0 0.8 834.5e6 0 0 30)
Vu2 u2 u1 sin(0 1.0 838.5e6 0 0 -50)
Vu3 u3 u2 sin(0 0.004 830.5e6 0 0 70)
Vu4 u4 u3 sin(0 0.03 842.5e6 0 0 -10)
Vu5 upper u4 sin(0 0.3 1673e6 0 0 0)
Rl lower 0 1k
Ru upper 0 1k

.control
set filetype=binary
tran 50p 1u 0 2p
write two_tone.raw v(lower) v(upper)
.endc
.end
