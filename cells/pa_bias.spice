.subckt pa_bias IREF PD VDD VDDPA VSS VGD1 VGDC VGM1 VGM2 VGM3 VGM4 VLIN IDET

* REFERENCE AND NMOS MIRROR
* The transfer leg and the sink are switched at their gates, so that no switch
* sits in their drains. A drain switch dropped 15 mV, moved VLIN 0.3 mV and
* with the switch's capacitance on VLIN shifted S11 by 0.02 dB.
Xreference IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=5 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 10 uA a finger, never switched
Xtransfer pmos_gate transfer_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=2 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 20 uA into the PMOS mirror
Xlin_sink VLIN lin_gate VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m=20 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 200 uA, 10 uA for each replica finger

* PMOS MIRROR
* In power-down the transfer leg's gate is clamped and the mirror gate is pulled to VDD, so every leg is off.
Xpmos_diode pmos_gate pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 10 uA a finger
Xmain_mirror main_leg pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=72 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 720 uA, 12 mA times 12 of 200 fingers
Xdriver_mirror driver_leg pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=50 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 500 uA, 12 mA times 4 of 96 fingers
Xdetector_mirror IDET pmos_gate VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 m=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 20 uA for the envelope detector

* POWER-DOWN SWITCHES
* The series switches are PMOS so that PD high opens them without an inverter. They are wide because at ss_cold they pass 0.83 to 0.90 V with the gate at VSS, near the PMOS threshold, and still drop about 0.3 V.
Xmain_switch main_leg PD VGM1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um in all, low drop at ss_cold
Xdriver_switch driver_leg PD VGD1 VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 40 um in all, low drop at ss_cold
Xmain_clamp VGM1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC
Xdriver_clamp VGD1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC
Xtransfer_switch IREF enable transfer_gate VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ carries no DC, 2 ns on the gate
Xmirror_release pmos_gate enable VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ turns the mirror off, carries no DC
Xlin_switch IREF enable lin_gate VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ carries no DC, 10 ns on the sink gate's 3.4 pF
Xtransfer_clamp transfer_gate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC
Xlin_clamp lin_gate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC
Xlin_park VLIN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ carries no DC, holds MP's gate at VSS

* POWER-DOWN ENABLE
Xenable_n enable PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives switch gates only
Xenable_p enable PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ drives switch gates only

* LEVEL SHIFTER
* The pull-up holds pd_shift at VDDPA whenever enable is low, and enable is low
* whenever VDD is absent, so the main ladder's switches are open then too.
Xshift_pullup pd_shift VSS VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ 8 uA when active, none in power-down, and quick at power-up
Xshift_pulldown pd_shift enable VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ holds pd_shift within 20 mV of VSS against the pull-up
Xenable_pa_n enable_pa pd_shift VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the foot switch
Xenable_pa_p enable_pa pd_shift VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the foot switch
Xpd_pa_n pd_pa enable_pa VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives the three PMOS switches
Xpd_pa_p pd_pa enable_pa VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives the three PMOS switches

* CS REPLICAS
* Both replicas carry more than one finger to keep the time constant of each gate bias node under 50 ns.
* The main replica's twelve fingers also keep the envelope boost's path from VGM1 to the gate under 10 ns.
Xmain_replica VGM1 VGM1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.17 m=12 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ main CS finger, 60 uA each
Xdriver_replica VGD1 VGD1 VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ driver CS finger, 125 uA each, four for a 150 ohm source

* MAIN STACK LADDER
* The taps give XM1 to XM4 Vds of 0.86, 0.82, 0.79 and 0.83 V at tt. On the
* extracted stack XM1 reaches its knee first at ff_hot while XM3 keeps 0.1 V to
* spare, so 35 mV moves from XM3 to XM1. A switch in each resistor lets go of
* the taps in power-down, and the resistors allow for the switches' resistance
* and the hold ladder's load.
Xmain_base main_base main_base VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=3 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 180 uA at the stack density
Xmain_cut1 main_base enable_pa main_low VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 71 ohm, the gate 2.5 V above the foot
Xmain_ladder1 main_low VGM2 VSS sky130_fd_pr__res_high_po w=1.41 l=19.68 $ 4.82 kohm, longer as the hold ladder draws 3 uA from VGM2
Xmain_ladder2 VGM2 main_middle VSS sky130_fd_pr__res_high_po w=1.41 l=18.45 $ 4.53 kohm
Xmain_cut2 main_middle pd_pa VGM3 VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=16 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 66 ohm, wide as its source sits lowest of the PMOS
Xmain_ladder3 VGM3 main_upper VSS sky130_fd_pr__res_high_po w=1.41 l=17.53 $ 4.30 kohm
Xmain_cut3 main_upper pd_pa VGM4 VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 69 ohm
Xmain_ladder4 VGM4 main_head VSS sky130_fd_pr__res_high_po w=5.73 l=3.11 $ 249 ohm, wide to keep the head small
Xmain_cut4 main_head pd_pa VDDPA VDDPA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 m=10 as=2.9 ad=2.9 ps=20.58 pd=20.58 $ 67 ohm

* STACK HOLD LADDER
* Holds the stack gates at a quarter, a half and three quarters of VDDPA in
* power-down, where XM1 is off and each stack node settles near the gate above it.
Xhold4 VGM4 VDDPA VSS sky130_fd_pr__res_high_po w=0.35 l=244.51 $ 250 kohm in seven drawn units, 3.3 uA for the ladder at 3.3 V
Xhold3 VGM3 VGM4 VSS sky130_fd_pr__res_high_po w=0.35 l=244.51 $ 250 kohm
Xhold2 VGM2 VGM3 VSS sky130_fd_pr__res_high_po w=0.35 l=244.51 $ 250 kohm
Xhold1 VSS VGM2 VSS sky130_fd_pr__res_high_po w=0.35 l=244.51 $ 250 kohm

* DRIVER LADDER
* Cut at both ends in power-down, where the hold divider keeps the cascode gate at
* half of VDD so that neither driver device takes all of it.
Xdriver_head driver_head PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=8 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 82 ohm, the head resistor shortened to match
Xdriver_ladder2 VGDC driver_head VSS sky130_fd_pr__res_high_po w=5.73 l=3.22 $ 255 ohm, wide to keep the head small
Xdriver_ladder1 driver_base VGDC VSS sky130_fd_pr__res_high_po w=1.41 l=24.77 $ 5.98 kohm, half of VDD
Xdriver_base driver_base driver_base driver_foot VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=1 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 150 uA at the driver density
Xdriver_foot driver_foot enable VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=4 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 38 ohm under the base
Xdriver_hold2 VGDC VDD VSS sky130_fd_pr__res_high_po w=0.35 l=489.02 $ 500 kohm in fourteen drawn units
Xdriver_hold1 VSS VGDC VSS sky130_fd_pr__res_high_po w=0.35 l=489.02 $ 500 kohm, 1.8 uA for the divider at 1.8 V

* LINEARIZER REPLICA
* CP charges through VLIN's source resistance, so VLIN must be stiff. With one
* finger its 9 kohm gave MP's gate a 500 ns time constant.
* VLIN moves with the Xlin_sink fingers. To shift it towards depletion, take VLIN at the replica drain and put a res_high_po from there to the gate and sink.
* In power-down the replica is cut from VDD and Xlin_park holds VLIN at VSS, as the
* driver gate is held, so CP keeps about its operating charge. With VLIN pulled to
* VDD instead, CP held 1.8 V and pulled the driver gate about 0.5 V below VSS on
* every wake-up. The replica's n-well stays on VDD.
Xlin_supply lin_source PD VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=32 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ 26 ohm at ss_cold, 5 mV at the replica's 200 uA
Xlin_replica VLIN VLIN lin_source VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 m=20 as=1.45 ad=1.45 ps=10.58 pd=10.58 $ twenty MP fingers, so VLIN's source resistance adds little to CP's time constant

.ends pa_bias
