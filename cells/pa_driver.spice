.subckt pa_driver G D VGD1 VGDC VSS

* COMMON SOURCE
XM1 n1 g1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=96 as=1.45 ad=1.45 ps=5.58 pd=5.58 $ 125 uA a finger keeps Vgs low enough for a VDD/2 drain
XD1W VSS n1 sky130_fd_pr__model__parasitic__diode_pw2dn area=600 perim=100 $ p-well around 96 fingers
XD1S VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=780 perim=112 $ deep n-well with margin

* COMMON GATE
XM2 D g2 n1 n1 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=96 as=1.45 ad=1.45 ps=5.58 pd=5.58 $ same density as XM1
XD2W n1 D sky130_fd_pr__model__parasitic__diode_pw2dn area=600 perim=100 $ p-well around 96 fingers
XD2S VSS D sky130_fd_pr__model__parasitic__diode_ps2dn area=780 perim=112 $ deep n-well with margin
XC2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ equal peak Vds on XM1 and XM2

* GATE STOPPER
* Without it the gate shows negative resistance near 2.2 GHz once the linearizer's
* series resonance loads it, and the PA oscillates there.
XRS G g1 VSS sky130_fd_pr__res_high_po w=15 l=0.2 $ 33 ohm

* GATE DAMPING AND BIAS
XRD G gate_bias VSS sky130_fd_pr__res_high_po w=8 l=0.6 $ 77 ohm, sets the driver gain
XCD gate_bias VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70 $ 10 pF, 19 ohm at f0 under the damping resistor
XRG gate_bias VGD1 VSS sky130_fd_pr__res_high_po w=2 l=2 $ 0.5 kohm, keeps RF off the replica
XRC g2 VGDC VSS sky130_fd_pr__res_high_po w=1 l=30 $ 10 kohm, well above the XC2 reactance

* WIRE LOADS
CWG G VSS 20f $ gate bus to match and linearizer
CWD D VSS 30f $ drain strap to the feed
CWN n1 VSS 10f $ short link between wells
CWC g2 VSS 5f $ local
CWB VGD1 VSS 5f $ bias route
CWS g1 VSS 5f $ local
CWE gate_bias VSS 10f $ across the bypass
CWT VGDC VSS 5f $ bias route
.ends pa_driver
