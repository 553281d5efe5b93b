.subckt pa_main G D VGM1 BIAS VGM2 VGM3 VGM4 VSS

* STACK
* Each device has its own p-well, tied to its source, in its own deep n-well, tied
* to its drain. The extraction carries both junctions as capacitance.
* XM1 is drawn at l = 0.17, where its output conductance at ff and -40 C is a
* quarter of that at 0.15. Its drain swings about twice its gate in antiphase,
* so that conductance sets the stage's compression there.
XM1 n1 G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.17 nf=1 m=200 as=0.775 ad=0.775 ps=5.31 pd=5.31 ; 12 mA class AB, 60 ohm load line
XM2 n2 g2 n1 n1 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=200 as=0.825 ad=0.825 ps=5.33 pd=5.33 ; same current density as XM1
XM3 n3 g3 n2 n2 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=200 as=0.825 ad=0.825 ps=5.33 pd=5.33 ; same current density as XM1
XM4 D g4 n3 n3 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=200 as=0.825 ad=0.825 ps=5.33 pd=5.33 ; same current density as XM1

* CS GATE DAMPING AND BIAS
* The envelope boost enters at BIAS, whose resistance to ground (XRiso1 and the
* replica) and its capacitance set most of the boost's time constant.
XRdamp G BIAS VSS sky130_fd_pr__res_high_po w=5.73 l=0.78 m=3 ; 39 ohm, sets the stage gain and damps the gate
XCbypass BIAS VSS sky130_fd_pr__cap_mim_m3_1 w=27.33 l=27.33 m=4 ; 6.0 pF, 32 ohm at f0 under the damping resistor
XRiso1 BIAS VGM1 VSS sky130_fd_pr__res_high_po w=5.73 l=3.2 ; 254 ohm, with XCfilter keeps RF off the replica
XCfilter VGM1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8 ; 14.4 pF, 13 ohm at f0, so the replica sees 5 % of the bias-node ripple

* STACK GATES
* XC2 was set again on the extracted stack, whose wiring hands XM1 more of the
* swing. Each 0.4 pF more costs about 0.1 dB of IMD3 at tt.
XC2 g2 VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5 m=2 ; 2.4 pF, keeps XM1 off its knee at ff_hot by handing swing to XM2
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
XRsnub snub VSS VSS sky130_fd_pr__res_high_po w=5.73 l=1.29 m=3 ; 49 ohm, damps 2 to 4.5 GHz

.ends pa_main
