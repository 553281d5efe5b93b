.subckt pa_envbias SENSE VGM1 IDET VDD VSS

* DETECTOR THRESHOLD
* Xreference copies the main CS device's current density, so its Vgs tracks the
* main replica over process. XRoffset drops 0.32 V of that at 20 uA, and the detector
* sits that far below it, so it conducts only near the peaks of a large drive.
XRoffset IDET threshold VSS sky130_fd_pr__res_high_po w=0.69 l=32.4 $ 15.8 kohm, 0.32 V offset at 20 uA
Xreference threshold IDET VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 10 uA/um, near the main stage's 12 uA/um

* DETECTOR
* Fed from the driver drain, upstream of the main gate, so its output does not
* move what it senses.
XCcouple SENSE detector_gate sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, 1 kohm at f0 against XRbias's 56 kohm
XRbias threshold detector_gate VSS sky130_fd_pr__res_high_po w=0.35 l=55 $ 56 kohm, holds the gate's mean at the threshold
Xdetector mirror detector_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=8 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ about 20 uA mean at P1dB drive

* QUIESCENT CANCELLATION
* A copy of the detector's idle current, scaled by the mirror ratio and taken from
* VGM1, so the boost starts from zero whatever the corner.
Xidle VGM1 threshold VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=256 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 16 times the detector

* BOOST MIRROR
* Short PMOS keep the mirror node's pole near 1 ns at a few uA.
Xmirror_diode mirror mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ one unit
Xmirror_out VGM1 mirror VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 m=32 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 16 units, about 60 mV on VGM1 at P1dB at ff_hot

* WIRE LOADS
Cwire_gate detector_gate VSS 5f
Cwire_mirror mirror VSS 5f
Cwire_threshold threshold VSS 5f
.ends pa_envbias
