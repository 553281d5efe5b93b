.subckt pa_bias IREF PD VDD VDDPA VSS VGD1 VGDC VGM1 VGM2 VGM3 VGM4 VLIN IDET

* REFERENCE AND NMOS MIRROR
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10 uA a finger, never switched
Xtransfer pmos_gate IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 20 uA into the PMOS mirror
Xlin_sink VLIN IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 200 uA, 10 uA for each replica finger

* PMOS MIRROR
* The transfer leg stays on in power-down so the mirror gate needs no recharge at wake-up.
Xpmos_diode pmos_gate pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA a finger
Xmain_mirror main_leg pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=72 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 720 uA, 12 mA times 12 of 200 fingers
Xdetector_mirror IDET pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA, the envelope detector's threshold
Xdriver_mirror driver_leg pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=50 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 500 uA, 12 mA times 4 of 96 fingers

* POWER-DOWN SWITCHES
* The series switches are PMOS so that PD high opens them without an inverter. They are wide because at ss_cold they pass 0.83 to 0.90 V with the gate at VSS, near the PMOS threshold, and still drop about 0.3 V.
Xmain_switch main_leg PD VGM1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um in all, low drop at ss_cold
Xdriver_switch driver_leg PD VGD1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um in all, low drop at ss_cold
Xmain_clamp VGM1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC
Xdriver_clamp VGD1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC

* CS REPLICAS
* Both replicas carry more than one finger to keep the time constant of each gate bias node under 50 ns.
* The main replica's twelve fingers also keep the envelope boost's path from VGM1 to the gate under 10 ns.
Xmain_replica VGM1 VGM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=12 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ main CS finger, 60 uA each
Xdriver_replica VGD1 VGD1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ driver CS finger, 125 uA each, four for a 150 ohm source

* MAIN STACK LADDER
* The taps give equal Vds of 0.8235 V across the four stacked devices at tt.
Xmain_base main_base main_base VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 180 uA at the stack density
Xmain_ladder1 main_base VGM2 VSS sky130_fd_pr__res_high_po w=1.41 l=18.60 $ 4.56 kohm
Xmain_ladder2 VGM2 VGM3 VSS sky130_fd_pr__res_high_po w=1.41 l=18.66 $ 4.58 kohm
Xmain_ladder3 VGM3 VGM4 VSS sky130_fd_pr__res_high_po w=1.41 l=18.66 $ 4.58 kohm
Xmain_ladder4 VGM4 VDDPA VSS sky130_fd_pr__res_high_po w=5.73 l=4.38 $ 321 ohm, wide to keep the head small

* DRIVER LADDER
Xdriver_base driver_base driver_base VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 150 uA at the driver density
Xdriver_ladder1 driver_base VGDC VSS sky130_fd_pr__res_high_po w=1.41 l=24.77 $ 5.98 kohm, half of VDD
Xdriver_ladder2 VGDC VDD VSS sky130_fd_pr__res_high_po w=5.73 l=4.78 $ 344 ohm, wide to keep the head small

* LINEARIZER REPLICA
* CP charges through VLIN's source resistance, so VLIN must be stiff. With one
* finger its 9 kohm gave MP's gate a 500 ns time constant.
* VLIN moves with the Xlin_sink fingers. To shift it towards depletion, take VLIN at the replica drain and put a res_high_po from there to the gate and sink.
Xlin_replica VLIN VLIN VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=20 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ twenty MP fingers, so VLIN's source resistance adds little to CP's time constant

.ends pa_bias
