.subckt pa_main G D VGM1 BIAS VGM2 VGM3 VGM4 VSS

* STACK
XM1 n1 G VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 as=146.45 ad=145.0 ps=1068.6 pd=1058.0 ; 12 mA class AB, 60 ohm load line
XM2 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 as=146.45 ad=145.0 ps=1068.6 pd=1058.0 ; same current density as XM1
XM3 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 as=146.45 ad=145.0 ps=1068.6 pd=1058.0 ; same current density as XM1
XM4 D g4 n3 n3 sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 as=146.45 ad=145.0 ps=1068.6 pd=1058.0 ; same current density as XM1

* CS GATE DAMPING AND BIAS
* The envelope boost enters at BIAS, whose resistance to ground (XRiso1 and the
* replica) and its capacitance set most of the boost's time constant.
XRdamp G BIAS VSS sky130_fd_pr__res_high_po w=15 l=0.5 ; 39 ohm, sets the stage gain and damps the gate
XCbypass BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=54.77 l=54.77 ; 6.0 pF, 32 ohm at f0 under the damping resistor
XRiso1 BIAS VGM1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.2 ; 254 ohm, with XCfilter keeps RF off the replica
XCfilter VGM1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 ; 14.4 pF, 13 ohm at f0, so the replica sees 5 % of the bias-node ripple

* STACK GATES
* XC2 stops at 2.0 pF because a larger one costs IMD3 at tt (2.6 pF gave 0.36 dB
* with XC4 at 0.40 pF) for little more P1dB.
XC2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36 m=2 ; 2.0 pF, keeps XM1 off its knee at ff_hot by handing swing to XM2
XC3 g3 VSS sky130_fd_pr__cap_mim_m3_1 w=16.58 l=16.58 ; 0.55 pF, equal swing at tt
XC4 g4 VSS sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1 ; 0.40 pF, moves swing from XM3 to XM4
XRiso2 g2 VGM2 VSS sky130_fd_pr__res_high_po w=5.73 l=2.24 ; 200 ohm, ladder tap alone sets the settling
XRiso3 g3 VGM3 VSS sky130_fd_pr__res_high_po w=1.41 l=9.21 ; 2400 ohm, 10 ns with the ladder tap
XRiso4 g4 VGM4 VSS sky130_fd_pr__res_high_po w=1.41 l=18.32 ; 4500 ohm, 10 ns with the ladder tap

* MILLER CAPACITORS
* Each Miller capacitor has 1 kohm in series. Without it the output reflection of the stage exceeds 1 above 3 GHz.
XCM2 n2 cm2_damp sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 ; 0.15 pF, cancels node n1 parasitics
XCM3 n3 cm3_damp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 ; 0.30 pF, cancels node n2 parasitics
XCM4 D cm4_damp sky130_fd_pr__cap_mim_m3_1 w=15.81 l=15.81 ; 0.50 pF, cancels node n3 parasitics
XRM2 cm2_damp n1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; 1000 ohm, damps the Miller path
XRM3 cm3_damp n2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; 1000 ohm, damps the Miller path
XRM4 cm4_damp n3 VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; 1000 ohm, damps the Miller path

* OUTPUT SNUBBER
* The stack's output conductance turns negative between 2 and 4.5 GHz at ss_hot.
* The snubber costs 0.05 dB at f0.
XCsnub D snub sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 ; 0.3 pF, open at f0
XRsnub snub VSS VSS sky130_fd_pr__res_high_po w=12 l=0.5 ; 49 ohm, damps 2 to 4.5 GHz

* DEEP N-WELLS
XDwell1 VSS n1 sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130 ; p-well around XM1
XDwell2 n1 n2 sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130 ; p-well around XM2
XDwell3 n2 n3 sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130 ; p-well around XM3
XDwell4 n3 D sky130_fd_pr__model__parasitic__diode_pw2dn area=1000 perim=130 ; p-well around XM4
XDsub1 VSS n1 sky130_fd_pr__model__parasitic__diode_ps2dn area=1200 perim=140 ; deep n-well past the p-well
XDsub2 VSS n2 sky130_fd_pr__model__parasitic__diode_ps2dn area=1200 perim=140 ; deep n-well past the p-well
XDsub3 VSS n3 sky130_fd_pr__model__parasitic__diode_ps2dn area=1200 perim=140 ; deep n-well past the p-well
XDsub4 VSS D sky130_fd_pr__model__parasitic__diode_ps2dn area=1200 perim=140 ; deep n-well past the p-well

* WIRE LOADS
Cwire_n1 n1 VSS 20f ; 100 um strap
Cwire_n2 n2 VSS 20f ; 100 um strap
Cwire_n3 n3 VSS 20f ; 100 um strap
Cwire_g2 g2 VSS 10f
Cwire_g3 g3 VSS 10f
Cwire_g4 g4 VSS 10f
Cwire_bias BIAS VSS 10f
Cwire_snub snub VSS 5f

.ends pa_main
