Design review
=============

The plan was reviewed before any design work, by reviewers who had only the
specification and the plan. They worked cases by hand from the kit's model
parameters and ran no simulation. A second reading of the plan and the
specification added cases S1 to S4, also unsimulated. Every case that held is
fixed in the circuits or benches below, and no limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. A 52 nH output feed modelled as a series w0 L / 15 loss is 18 ohm
       and drops 0.47 V of DC at 26 mA, all of it from the top device.
       P1dB falls to 14.4 dBm at tt and 13.6 dBm at ss_hot.
     - serious
     - The loss of every lumped inductor is a resistor that an inductor
       bypasses at DC, plus 0.5 ohm of DC resistance (see S2).
     - quiescent prints the DC Vds of every stacked device. Rows p1db, pae.
   * - R2. The kit's nfet_01v8 has no gate resistance or NQS model, so the
       main gate is a lossless 1.5 pF. Gain nears 45 dB and input P1dB falls
       below -20 dBm.
     - serious
     - A res_high_po damping resistor from the main CS gate to its
       RF-grounded bias node.
     - Rows gain and stability_k (sparam), and the project's own row
       gain_ceiling (at most 35 dB, so that input P1dB stays above -20 dBm).
       The ramp errors when input P1dB is below -20 dBm. Planted fault: the
       resistor and its bypass left out, caught by gain_ceiling.
   * - R3. A 6 mA class-A driver saturates before the main stage, and at
       ss_cold and 1.62 V it lacks 2 dB of swing.
     - serious
     - Driver sized at ss and 1.62 V, about 12 mA into about 80 ohm.
     - ramp prints driver_backoff_db at every corner. Row p1db.
   * - R4. Ladder taps that follow the supply but not Vgs leave the stack
       unequal at the corners (M1 at 0.62 V at ss_cold, 3.0 V).
     - serious
     - Each ladder hangs from a diode-connected nfet at the stack's current
       density, so each tap carries one Vgs.
     - quiescent DC Vds at every corner. Row p1db at ss_cold.
   * - R5. Peak Vds at 3.6 V was budgeted with the 3.3 V share, and the top
       device takes the gate-capacitor division error (2.25 V at ff).
     - serious
     - Budget at 3.6 V. C2 to C4 sized for the spread of gm and MIM
       capacitance.
     - Row vds_peak at ff_cold.
   * - R6. A linearizer biased at its C-V inflection corrects nothing, and
       one biased on the wrong side adds AM-PM.
     - serious
     - VLIN about one swing off the inflection, on the side that opposes
       the AM-PM of the PA without the linearizer.
     - linearizer bench (ampm_ratio). Row ampm.
   * - R7. A fraction of VDD moves MP's bias 90 mV across the supply range,
       against a C-V transition about 35 mV wide.
     - serious
     - VLIN from a diode-connected pfet replica of MP on a copy of IREF.
     - Row ampm at ss_hot and ss_cold. ramp prints mp_vsg_peak_v.
   * - R8. An isolation resistor sized on the gate alone leaves the driver
       off 0.94 us after PD falls, because the node also carries CP and the
       input DC block.
     - serious
     - Each isolation resistor is sized from the whole capacitance of its
       node.
     - Rows function and function_typical.
   * - R9. No IMD3 budget. Cubic compression alone gives -31.3 dBc at 0 deg
       and -28.7 dBc at 6 deg of AM-PM.
     - risk
     - IMD3 budget of -35 dBc and a class-AB bias near its expansion point.
     - ramp prints imd3_est_dbc (an estimate from the ramp's tables). The
       measurement test holds the -31.3 dBc case.
   * - R10. CP sized against MP alone keeps only 69 % of the steepening.
     - minor
     - CP at least 20 times the composite capacitance.
     - linearizer bench.
   * - R11. A ramp to +5 dBm puts about 3.4 V across MP's oxide and
       forward-biases its n-well at ff_cold.
     - minor
     - Each ramp ends 4 dB of drive past its own input P1dB, and never past
       0 dBm available.
     - ramp prints mp_vsg_peak_v. Row junction includes the n-well.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1. The isolated wells of the 1 mm main devices were not simulated.
       Each p-well to deep n-well junction adds a few tenths of a pF across
       drain and source, and each deep n-well loads its drain.
     - serious
     - Every stacked device carries the kit's p-well to deep n-well and deep
       n-well to substrate diodes with estimated areas.
     - Rows vds_peak, p1db, ampm, junction. The check that the extracted
       driver carries each well once waits for the layout.
   * - S2. A fixed parallel loss resistor gives Q = 15 f0 / f, so it adds
       damping above the band that a real inductor does not, and K and B1
       can pass falsely up to 6 GHz.
     - serious
     - Lumped losses are frequency-shaped so that Q is 15 at 836.5 MHz and
       above 15 elsewhere (see the matching notes in design_notes).
     - Rows stability_k and stability_b1.
   * - S3. A 20 uA ladder with 30 kohm taps on 3 pF stack gates settles in
       about 350 ns, against the 50 ns that makes the ramp quasi-static.
     - serious
     - The VDDPA ladder runs at 180 uA, so its taps are about 3.2 kohm.
     - The function bench prints each gate's settling time and the project's
       own row bias_settling holds the slowest to 50 ns. It is still missed
       (the driver gate, see the design notes) and stands in the pending
       list.
   * - S4. The model agreement rows pass any large negative error when the
       figures are signed.
     - serious
     - Not built yet. The model bench will print absolute differences, with
       the phase wrapped to +/-180 deg first, and its tests use errors of
       both signs.
     - Pending rows model_gain and model_phase.

Review of the first cut
-----------------------

The first transistor cut's whole sign-off runs and its single ramps at the
crossings were read as a design review would read them, and the plan's new
sections were read by a reviewer who had only the specification, the plan and
the project. Each case below names the run that now covers it. The
figures quoted in the fixes are listed with their runs in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1. The main CS gate's cycle mean fell 58 mV by -9 dBm input at
       ff_cold, because the diode-connected main replica sat 500 ohm behind
       a bias node carrying most of the gate swing and rectified it. Output
       P1dB fell to 12.9 dBm.
     - serious
     - The replica sits behind a 1 kohm and 3.6 pF low-pass, so it sees
       about 5 % of the bias node's ripple.
     - The ramp prints each CS gate's mean shift from -20 dBm to P1dB, and
       the project's row gate_shift holds it to 10 mV at every corner. Row
       p1db at ff_cold.
   * - F2. The bias mirror is 25 to 31 % high at ff_cold and 13 to 15 % low
       at ss_cold, because each replica sits at Vds = Vgs while its CS device
       sits at a quarter or half of its supply.
     - risk
     - Left as it is and shown harmless: the main-stage current is chosen
       with the error in place, so the rows that it moves (p1db at every
       corner, pae, quiescent_power) are met.
     - The quiescent bench prints each stage's current at every corner.
       Rows p1db, pae, quiescent_power and quiescent_mismatch.
   * - F3. The bias_settling row measured trapezoidal ripple on a 24 mV step,
       and no resistor sizing reaches 50 ns after a real power-down, because
       only the mirror legs refill the CS bias nodes.
     - serious
     - The project's row bias_tau holds each bias node's small-signal time
       constant to 50 ns, which is what makes the ramp quasi-static. The
       linearizer is smaller (64 fingers, CP 36 pF) and its replica and the
       driver's replica are stiffer, so CP charges within it. Wake-up is
       measured after 290 ns of power-down, on the nodes that step with PD,
       and printed.
     - The bias bench (row bias_tau at every corner). The function bench
       prints wake-up. Rows function and function_typical.
   * - F4. CI took 44 minutes, set by a 40-minute linearizer deck, and an
       extracted core with one device a finger would run about 130 times
       slower.
     - serious
     - The two amplifiers of the linearizer comparison run as two
       one-thread ngspice processes side by side in one command bench. The
       drawn cells are extracted with parallel devices merged, capacitance
       only. The ramp spans -21 to -4 dBm.
     - The model bench repeats a ramp at every corner, on 10 ps
       trapezoidal steps checked against 5 ps on its own figures (design
       notes). The whole clean-clone CI run of commit 51adf75, with the
       model bench, took 28 minutes on 8 cores and 116 minutes of CPU. Its
       longest single runs were the ramps on the 5 ps Gear step that the
       step check asked for, 10 to 13 minutes each, with the linearizer
       comparison at 11.5 minutes and each model bench at 5.5 to 7 minutes.
       An earlier whole run (commit 0c12d14, before the model) took 26
       minutes, with ramps of about 22 minutes on a more loaded machine.
   * - F5. imd3_est_dbc was -30.4 dBc at tt against -30 dBc.
     - risk
     - The main stage's class-AB point was searched over its mirror ratio
       (16 to 24 fingers, see the design notes). Fewer fingers expand the
       gain before the knee and make the estimate worse, so 24 stay. The
       estimate reaches -30.9 dBc at tt, short of the -33 dBc aimed at.
     - imd3_est_dbc at every corner from the ramp. The imd3 row on the
       model at tt, and its planted fault, a main mirror of 16 fingers in the
       schematic and the layout alike, which reads -28.9 dBc on the model
       bench at tt (design notes).
   * - F6. The stack's swing division drifts with process, and P1dB is set
       by the knee of the first device to reach it.
     - serious
     - XC2 is smaller (1.37 pF) and XC4 larger (0.32 pF), which moves swing
       onto XM1 and XM4 at every corner. At P1dB the four devices now keep
       0.16 to 0.20 V at tt, and none reaches the knee first by more than
       0.05 V at ss_cold. The DC division still follows the ladder (see the
       design notes).
     - The ramp prints each device's minimum Vds at P1dB beside its peak.
       Row p1db at every corner and the crossings.

Third review
------------

The third review read the whole PA against the whole specification, with its
own decks (series current probes in power-down, constant drive at ff and 85 C,
a transistor two-tone at tt), and a reviewer with only the specification, the
plan and the project read the plan's second phase. Its cases G1 to G11 follow.
"CI d158ac0" is the whole clean-clone CI run of commit d158ac0 that the README
quoted in that round; every figure below comes from it unless the cell names another run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1. Output P1dB misses 14 dBm at ff and 85 C (11.6 dBm at 1.62/3.0 V,
       13.3 dBm at 1.98/3.6 V), because the CS device is nearly linear at
       12 mA there and its current clips before the stack's knee.
     - serious
     - ff_hot joins the locked corners. pa_envbias raises the main gate's bias
       with the driver drain's swing, most at ff and 85 C.
     - Row p1db at all five corners: 14.15 dBm at ff_hot, the lowest (CI
       d158ac0). ``make crossings`` at commit 16cf335: 15.83 to 17.80 dBm at
       the five crossings, 16.31 dBm at ff, 85 C with high supplies (design
       notes).
   * - G2. Power-down leaves 0.6 to 1.4 mA flowing, part of it a solver state
       on floating stack nodes.
     - serious
     - PD turns off every branch it does not need. A high-value ladder holds
       the stack. The pd bench checks VDDPA's current against its branches.
     - pd bench: project rows pd_current (tt, 5.10 uA) and pd_vds (every
       corner, 0.99 V at most), the planted fault no_pd_ladder failing pd_vds
       (CI d158ac0).
   * - G3. The linearizer adds AM-PM (ampm_halved 0.35 to 0.40).
     - risk
     - VLIN and MP set last, from pa_nolin's ramp with the final bias and
       matches.
     - Stretch row ampm_halved (0.14, missed, CI d158ac0), row ampm. Done
       with the drawn main stage: 60, 64 and 72 MP fingers tried on the
       extracted core, 64 kept (design notes, "Linearizer set last"). In CI
       3bcd4af ampm_halved reads 2.04, met (0.25 deg with the linearizer,
       0.52 deg without, at tt).
   * - G4. The response is tuned 280 MHz below the carrier, and S11 meets its
       stretch row by 0.01 dB.
     - risk
     - Both matches centred on 836.5 MHz.
     - Not done in that round. Done with the second band (H3): S11 at tt
       -18.04 dB at 836.5 MHz and gain flat within 0.17 dB across band 5
       (CI 2cde3d7, stretch row s11 and project row gain_flatness).
   * - G5. An envelope-following bias adds memory that the memoryless model
       cannot hold.
     - serious
     - The envelope path's time constant is held to 10 ns, and a transistor
       two-tone at tt is held against the model.
     - Bias bench envelope_tau_ns (project row envelope_tau, every corner,
       7.9 ns at ss_hot at most). twotone bench (project row twotone, tt,
       0.30 dB). Both CI d158ac0.
   * - G6. The whole run is longer than the aim.
     - risk
     - Each ramp ends 4 dB past its own input P1dB. The twotone bench runs at
       tt only, on 10 ps trapezoidal steps.
     - The time of the whole clean-clone run, in the README: 35.1 minutes
       (CI d158ac0), above the aim, and in the pending list.
   * - G7. The envelope path cannot reach 10 ns at the replica's node, and the
       gate_shift row would no longer see a replica that rectifies.
     - serious
     - The boost enters at the main gate's bias node, behind a 254 ohm
       isolation resistor and a twelve-finger replica. gate_shift now holds
       the driver gate's mean, and replica_ripple the carrier at VGM1.
     - Project rows envelope_tau, gate_shift and replica_ripple at every
       corner (4.41 % at ff_cold at most, CI d158ac0).
   * - G8. A detector on the main gate makes a positive loop.
     - serious
     - The detector senses the driver drain, upstream of the main gate.
     - The ramp at every corner (row p1db), the twotone row (CI d158ac0).
   * - G9. A boost strong enough for ff_hot breaks IMD3 at tt.
     - serious
     - The detector's threshold voltage is nearly constant over temperature,
       so it lies just under threshold at 85 C and well under it at -40 C.
     - Ramps at tt with and without the boost (design notes, commit
       16cf335): 0.26 dB of imd3_est_dbc and +2.0 points of PAE. Rows imd3
       (-30.80 dBc), twotone and vds_peak at every corner (CI d158ac0).
   * - G10. The hold ladder cannot hold the stack while the active ladder still
       joins its taps, and VDD may be absent.
     - serious
     - A 3.6 V switch in each active-ladder resistor, the foot diode
       unswitched. VDD at 0 means power-down.
     - pd bench at every corner, with VDD at 0 and VDDPA at 3.6 V (CI
       d158ac0: 3.2 to 4.2 uA from VDDPA).
   * - G11. The second phase breaks the CPU budget.
     - risk
     - Ramps end at their own P1dB plus 4 dB. The twotone bench at tt on
       10 ps steps. The p-well diodes' series resistance, which held every
       transient at ten Newton iterations a time point, is zeroed, and the
       ramps take 10 ps Gear steps.
     - The CPU time of the whole clean-clone run, in the README: 150.2 CPU
       minutes (CI d158ac0), 0.2 over the 150 aimed at, and in the pending list
       with the wall time.

Fourth review
-------------

The fourth review read the landed design with every row met at all five
corners (commit c37aca9) and ran its own decks: constant drive at ff_hot,
ss_hot and 897.5 MHz, transistor two-tones at 1, 4 and 10 MHz spacing,
power-down asserted and released under drive, 3:1 VSWR and overdrive at
ff_cold. A reviewer with only the specification, the plan and the project then
read the plan's third phase. Its cases H1 to H11 follow. "CI 2cde3d7" is the
whole clean-clone CI run of commit 2cde3d7, with the driver, linearizer and bias
drawn. "CI 3bcd4af" is the one that the README quotes, with all five cells
drawn. Each figure below names its run.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1. P1dB at ff_hot is 14.15 dBm, set by XM1's knee alone while XM4
       keeps 0.38 V.
     - serious
     - XC2 from 1.37 to 2.0 pF and XC4 from 0.32 to 0.40 pF, so XM2 and XM4
       take part of XM1's swing (design notes, "Stack gate capacitors for the
       hot corners"). Once the main stage was drawn its extraction cost
       0.37 dB at ff_hot (14.36 dBm), and the stack was set again on it: XC2
       to 2.4 pF and 35 mV of DC Vds moved from XM3 to XM1 (design notes,
       "Stack set again on its extraction").
     - The ramp prints each device's least and peak Vds at P1dB. In CI
       3bcd4af, every cell extracted, rows p1db and p1db_band8 are at least
       14.75 dBm at every corner (ff_hot, band 5), inside the project's aim of
       14.5 dBm, with XM1 and XM2 at 0.19 and 0.18 V at P1dB there; vds_peak
       at most 1.60 V (ss_cold).
   * - H2. The envelope boost has memory that the memoryless model lacks
       (IMD3 at ff_hot 1.3 dB worse at 4 MHz spacing than the model).
     - serious
     - The model carries the boost as a first-order state and reads tables at
       three forced boost levels bilinearly (design notes, "Model with the
       boost as a state"; fifth review, J1 and J6).
     - Rows twotone, twotone_10mhz, twotone_10mhz_hot and
       twotone_10mhz_band8, transistors against the model (J1).
   * - H3. Band 8 is not met by the band-5 tuning (P1dB 13.2 dBm at ff_hot,
       S11 -7.8 dB at tt).
     - serious
     - One tuning for both bands: the interstage arm resonant with the main
       gate near 867 MHz, a shunt at the driver drain, an L-section at the
       input (design notes, "One tuning for both bands"). No band pin.
     - The eleven locked band-8 rows at their corners, all met (p1db_band8
       at least 15.22 dBm in CI 2cde3d7, 15.19 dBm in CI 3bcd4af). Project rows
       gain_flatness (0.16 dB at most in CI 3bcd4af), gain_flatness_band8
       (0.26 dB), s11_centres (-17.95 dB at tt) and gain_ceiling_band8
       (33.08 dB at ff_cold).
   * - H4. Every wake-up pulls the driver's gate to -0.76 V through CP, and
       the driver's gate-drain voltage reaches 2.28 V at ff_cold.
     - serious
     - CP keeps its charge through power-down: a PMOS switch cuts the MP
       replica from VDD and an NMOS clamp holds VLIN at VSS while PD is high,
       beside the driver gate's own clamp, so CP holds about 0 V in place of
       1.8 V and no branch draws current (design notes, "Wake-up through the
       linearizer's CP").
     - The function bench prints wake_gate_min_v, wake_vds_max_v and
       wake_vgd_max_v from PD's fall, with a -15 dBm carrier. In CI 3bcd4af
       the driver gate's lowest mean is 2 to 14 mV above VSS (it was -0.43 V
       at tt and -0.55 V at ff_cold), and project rows wake_vds and wake_vgd
       hold at most 1.47 V and 1.24 V (ff_cold) against 2.0 V at every corner;
       before the fix the gate-drain voltage read 2.10 V at ff_cold.
       pd_current 5.10 uA, bias_tau at most 41.9 ns.
   * - H5. Into a 3:1 VSWR or 10 dB of overdrive the top devices pass 2.0 V
       (XM4 2.55 V at ff_cold).
     - risk
     - Beyond the specification. The datasheet's limits of use state the
       review's figures; a stress bench is not built yet.
     - Not covered by a bench of the project.
   * - H6. The cost row recorded a loaded machine.
     - minor
     - The cost is measured on a whole clean-clone run with nothing else on
       the machine.
     - The README's cost figures: CI 3bcd4af took 19.8 minutes and
       99.2 CPU minutes with nothing else on the machine but a few seconds of
       layout builds (CI 2cde3d7: 22.1 minutes and 106.4 CPU minutes).
   * - H7. The wake-up fix named the wrong cause (RF, not CP's charge).
     - serious
     - The plan now names CP's charge, and the fix keeps that charge (H4). The
       driver ladder's release was left as it was.
     - The wake-up rows of H4, at every corner.
   * - H8. A band switch's off state would forward-bias its drain, and the
       band-8 rows left out stability.
     - serious
     - No band pin is built, so no switch exists. The lock gained
       stability_k_band8 and stability_b1_band8, which sweep the single
       state at 897.5 MHz.
     - Rows stability_k_band8 and stability_b1_band8 at every corner (K at
       least 131.8, B1 at least 0.0087).
   * - H9. Two ramps, with and without the boost, cannot fit a model's
       boost state.
     - serious
     - The grid forces three boost levels at six held drives over the top
       20 dB of the ramp, so the tables hold the boost's effect well below
       the settled boost's reach (design notes, "Model with the boost as a
       state").
     - With H2.
   * - H10. The detector's drive changes between the bands (V(gm)/V(dd) 0.89
       and 1.54 dB at tt).
     - serious
     - The retuned interstage holds V(gm)/V(dd) within 0.05 dB between the
       centres at every corner. The boost mirror was sized again after the
       matches and stays at 14 units.
     - Project row drive_ratio (sparam, every corner): 0.041 dB at most in CI
       2cde3d7, 0.080 dB (ff_cold) in CI 3bcd4af, where the extracted main
       gate detunes the interstage a little. Row p1db_band8 at ff_hot,
       15.19 dBm in CI 3bcd4af.
   * - H11. A planted BAND fault would not fail its row.
     - minor
     - No band pin is built, so there is no BAND fault.
     - Not applicable.

Fifth review
------------

The fifth review (J1 to J8) found every locked row met at all five corners in
both bands with the five cells drawn, and what was left lying outside the
50-ohm single-tone rows. CI 1efda8e is the whole run quoted here.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - J1. Two tones 10 MHz apart read -29.3 dBc on the transistors at tt,
       and the lower product moves 2.4 dB between 4 and 10 MHz at ff_hot;
       the memoryless model sees none of it.
     - serious
     - The model carries the boost as a state (H2, H9), with its time
       constant from the detector's drain (design notes, "Model with the
       boost as a state" and "Time constant of the boost state"). The
       envelope path was not made faster: no lever gains 20 % without
       touching all three bias cells (design notes, "Speed of the envelope
       path").
     - The model bench's transistor two-tones at 4 and 10 MHz at every corner
       in both bands. Rows twotone (4 MHz, tt), twotone_10mhz (tt),
       twotone_10mhz_hot (ff_hot) and twotone_10mhz_band8 (tt, ff_hot).
       The transistors read -30.08 dBc at 10 MHz at tt in band 5 and
       -29.66 dBc in band 8 in CI 28a5b99, against the project's -30 dBc aim
       (design notes, "Time constant of the boost state", three attempts on
       the model; the circuit's path is left as it is).
   * - J2. Into 3:1 VSWR XM4 reaches 2.74 V at ff_cold.
     - serious
     - Open: the over-voltage guard and its stress bench (plan, "Over-voltage
       guard").
     - Open: the stress bench's rows.
   * - J3. ampm_halved has no margin (2.04 against 2).
     - minor
     - None needed. The boost's model changed no circuit. The longer XM1
       later took the row under 2, and three MP finger counts did not restore
       it (design notes, "Linearizer after the main device's change").
     - Stretch row ampm_halved, missed at 1.59 in CI 28a5b99 (0.96 with
       exactly 50 uA into IREF).
   * - J4. A drain-peak guard would trip into 50 ohm.
     - serious
     - Open with J2: the guard is to sense XM4's own Vds and gate-drain
       voltage.
     - Open with J2.
   * - J5. A guard closes a loop that no row checks.
     - serious
     - Open with J2.
     - Open with J2.
   * - J6. Opening the boost mirror is not zero boost.
     - serious
     - The grid does not open the mirror. Holding the detector's gate loaded
       the driver drain instead (0.70 dB, 6.0 deg), so the grid forces at
       each held drive the level less the detector's own boost there and
       reads the boost at a 0 V source (design notes, "Boost grid that
       loaded the driver drain").
     - The model bench's grid_check_db and grid_check_deg: the level without
       boost against the ramp where the settled boost is small, at most
       0.16 dB and 0.23 deg (ff_hot, band 8) in CI 1efda8e.
   * - J7. ACLR's power points are ill-defined.
     - serious
     - A fixed 0.25 dB grid of mean input power, the figure the highest power
       below which ACLR1 stays under its limit (``pameas::aclr_reach``), an
       exact exponential update of the state, and an uplink shaped in the
       frequency domain on a periodic record, so that no filter is truncated.
     - tests/aclr.test: a channel with no distortion at the -200 dBc floor,
       a known cubic to 1e-14 dB, one-sided distortion on each side, a
       record too short and a rate too low refused, the reach on a grid that
       dips back under its limit. tests/model.test: the state's time
       constant, no memory at constant drive, a step five times tau.
   * - J8. The additions do not fit the CI budget if every case runs
       everywhere.
     - serious
     - One bench, the model bench, builds each corner's and band's ramp and
       grid and reads the model, IMD3, the transistor two-tones and ACLR from
       them. The twotone bench and its second ramp are gone. The 1 MHz
       two-tones run from ``make spacing``.
     - The quiet clean-clone CI 28a5b99: 25.8 minutes and 144.4 CPU
       minutes.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1. P1dB at ff and -40 C was read against an already compressed gain.
       Against S21 it was 12.5 dBm.
     - serious
     - Reference from a -40 dBm hold; XM1 and its replica at l = 0.17.
     - Rows ramp_reference, p1db, p1db_band8; ``make crossings``.
