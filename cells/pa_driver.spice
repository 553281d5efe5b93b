.subckt pa_driver G D VGD1 VGDC VSS

* COMMON SOURCE
XM1 n1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=96 as=0.825 ad=0.825 ps=5.33 pd=5.33 $ 125 uA a finger keeps Vgs low enough for a VDD/2 drain

* COMMON GATE
XM2 D g2 n1 n1 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=96 as=0.825 ad=0.825 ps=5.33 pd=5.33 $ same density as XM1
XC2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ equal peak Vds on XM1 and XM2

* GATE STOPPER
* Without it the gate shows negative resistance near 2.2 GHz once the linearizer's
* series resonance loads it, and the PA oscillates there.
XRS G g1 VSS sky130_fd_pr__res_high_po w=5.73 l=0.52 m=3 $ 34 ohm

* GATE DAMPING AND BIAS
XRD G gate_bias VSS sky130_fd_pr__res_high_po w=5.73 l=1.45 m=2 $ 77 ohm, sets the driver gain
XCD gate_bias VSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=6 $ 10 pF, 19 ohm at f0 under the damping resistor
XRG gate_bias VGD1 VSS sky130_fd_pr__res_high_po w=2.85 l=0.52 $ 200 ohm, keeps RF off the replica and the gate bias within 50 ns
XRC g2 VGDC VSS sky130_fd_pr__res_high_po w=1.41 l=42.2 $ 10 kohm, well above the XC2 reactance
.ends pa_driver
