digstack power amplifier
========================

digstack is the transmit power amplifier of a sub-GHz cellular transceiver, in
SKY130, for the band 5 uplink (824 to 849 MHz, centre 836.5 MHz) and the band 8
uplink (880 to 915 MHz, centre 897.5 MHz) on one tuning, with no band switch.
A two-stack nfet_01v8 driver on the 1.8 V supply feeds a
four-stack nfet_01v8 main stage on the 3.3 V supply. A PMOS linearizer at the
driver gate pre-distorts the phase for both stages. A replica current-mirror
bias, fed from a 50 uA reference, sets both common-source devices, and
res_high_po ladders set the stack gates. An envelope detector on the driver
drain raises the main gate's bias with the drive, most at ff and 85 C. In
power-down only the reference diode, two high-value hold ladders and leakage
draw current. The driver, linearizer, bias, envelope bias and main stage are
drawn. The interstage and output matches and the linearizer inductor are lumped
parts with a Q of 15 that the application provides.

Results
-------

The results table below comes from one whole CI run, ``bash .ci/run`` in a
clean clone of commit 28a5b99 with an empty HOME, at all five corners. Rows
whose name ends in _band8 hold at 897.5 MHz, the others at 836.5 MHz. The
source column says what was simulated:

- *extracted core*: the driver, linearizer, bias, envelope bias and main stage
  from their extracted layouts (capacitance only, parallel devices merged), the
  matches and linearizer inductor from their schematics;
- *model*: the complex-envelope model in Icarus, with tables made at that
  corner from the extracted core.

Every bench feeds IREF from one source, 50 uA from VDD with 1 Mohm across it
(``benches/supplies.spice``). At tt the reference diode sits at 0.673 V, so
the pin takes 51.13 uA, and every figure in this datasheet is taken at that
current. With exactly 50 uA into the pin, S21 at tt reads 0.2 dB lower and the
linearizer's stretch figure falls further (see below).

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDPA
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80 V
     - 3.3 V
     - 27 C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 3.0 V
     - 85 C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - 3.0 V
     - -40 C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 3.6 V
     - -40 C
     - low
   * - ff_hot
     - ff
     - 1.62 V
     - 3.0 V
     - 85 C
     - low

.. include:: results.rst

In that run every row is met, and both configurations end in SIGNOFF PASS. The
stretch row s11 is met at -17.93 dB. The stretch row ampm_halved fails at
1.59: the PA without the linearizer reads 0.41 deg of AM-PM at tt against
0.26 deg with it. With exactly 50 uA into IREF it fails further, at 0.96
(0.34 deg without the linearizer, 0.35 deg with it, a ``signoff sim`` of the
linearizer bench at commit da59f8a's circuit with the source's 1 Mohm left
out). The rows marked with samples give the worst of their fixed-seed
mismatch samples at tt. The specification holds PAE, quiescent power and IMD3
at tt only. gain_ceiling, gain_ceiling_band8, ramp_reference,
ramp_reference_band8, gain_flatness,
gain_flatness_band8, s11_centres, drive_ratio, pd_current, twotone,
twotone_10mhz, twotone_10mhz_hot, twotone_10mhz_band8, envelope_tau, replica_ripple, gate_shift, bias_tau, pd_vds, wake_vds and
wake_vgd are the project's own rows.

P1dB, AM-PM and PAE come from one transient on Gear steps of at most 10 ps.
Its input is held at -40 dBm available for the whole carrier cycles in 100 ns,
then at -21 dBm for 100 ns, and then rises 0.4 dB every 100 ns until 4 dB past
that corner's own input P1dB. P1dB is where the gain has fallen 1 dB below the
gain of the -40 dBm hold, which rows ramp_reference and ramp_reference_band8
hold within 0.05 dB of S21 from an AC run of the same deck (0.011 dB at
most). AM-PM is the peak-to-peak output phase from
-20 dBm input up to input P1dB. IMD3 is taken on the model with two tones 4 MHz
apart, each 6 dB below the output P1dB. The model carries the envelope bias's
memory as a state, and the model bench holds it against two-tones on the
transistors at 4 and 10 MHz (rows twotone, twotone_10mhz, twotone_10mhz_hot
and twotone_10mhz_band8; see "Complex-envelope model").

The benches print more than the rows hold. From the same run, with each cell
giving band 5 / band 8:

.. list-table:: Further figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Input P1dB (dBm)
     - -10.20 / -9.76
     - -9.92 / -9.56
     - -11.36 / -10.92
     - -13.51 / -12.90
     - -8.08 / -7.51
     - extracted core
   * - PAE at P1dB (%)
     - 35.5 / 35.9
     - 30.0 / 30.0
     - 36.0 / 36.1
     - 34.9 / 35.7
     - 30.8 / 31.4
     - extracted core
   * - Least Vds of a stacked device at P1dB (V)
     - 0.14 / 0.14
     - 0.17 / 0.17
     - 0.12 / 0.12
     - 0.11 / 0.12
     - 0.17 / 0.16
     - extracted core
   * - Peak Vsg of MP over the ramp (V)
     - 1.35 / 1.37
     - 1.29 / 1.32
     - 1.45 / 1.48
     - 1.37 / 1.39
     - 1.27 / 1.30
     - extracted core
   * - Main gate's rise from the envelope bias, at P1dB (mV)
     - 4.7 / 6.7
     - 4.7 / 5.7
     - 0.5 / 0.6
     - 3.6 / 5.2
     - 21.8 / 29.6
     - extracted core
   * - imd3_dbc, two tones on the model (dBc)
     - -31.12 / -30.95
     - -30.97 / -30.86
     - -31.74 / -31.74
     - -32.20 / -32.28
     - -28.85 / -28.03
     - model
   * - imd3_est_dbc, from the ramp bench's own tables (dBc)
     - -31.45 / -31.49
     - -31.35 / -31.32
     - -31.88 / -31.96
     - -32.71 / -32.94
     - -29.61 / -29.12
     - extracted core
   * - S11 at the centre (dB)
     - -17.93 / -22.53
     - -15.42 / -20.98
     - -16.85 / -24.28
     - -17.02 / -16.60
     - -17.86 / -19.47
     - extracted core
   * - V(gm)/V(dd) at the centre (dB)
     - 0.73 / 0.65
     - 0.34 / 0.32
     - 0.39 / 0.34
     - 1.27 / 1.17
     - 1.18 / 1.07
     - extracted core
   * - Function gain 1 us after PD falls (dB, band 5)
     - 27.45
     - 25.26
     - 27.56
     - 31.06
     - 24.29
     - extracted core
   * - Gain in power-down, same bench (dB, band 5)
     - -87.7
     - -88.4
     - -88.5
     - -87.5
     - -86.8
     - extracted core

IMD3 at ff_hot, -28.85 dBc in band 5 and -28.03 dBc in band 8 on the model,
is worse than at tt, where the specification holds it. The two IMD3 figures
differ only in the ramp they come from: the model bench runs its own ramp on
10 ps trapezoidal steps, the ramp bench on 10 ps Gear steps. The main gate's
rise is the envelope bias at work: largest at ff and 85 C, where the fixed bias
lacks expansion, and under a millivolt at ss and -40 C. V(gm)/V(dd) is the
main gate's small-signal swing against the driver drain's, which the envelope
detector senses. It is the same at both centres within 0.11 dB, so the boost
acts alike in both bands.

Typical curves
--------------

.. image:: plots/gain.png
.. image:: plots/ampm.png
.. image:: plots/pae.png
.. image:: plots/sparam_bands.png
.. image:: plots/sparam.png

Across each band the gain is flat within 0.16 dB (band 5) and 0.24 dB (band 8)
at every corner, and S11 stays under -15 dB at both centres (CI 28a5b99).
Below the bands the small-signal gain peaks near 430 MHz, at 36.2 dB at tt and
38.8 dB at ff_cold, 7 to 8.5 dB above its in-band value, and S11 rises to about
-7 dB there. K stays above 1 and B1 positive from 50 MHz to 6 GHz at every
corner, so the peak is not an instability, but the filtering ahead of the PA
must take care of signals near 430 MHz.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Range
     - Function
   * - RFIN
     - input
     - 50 ohm
     - RF input, 824 to 849 and 880 to 915 MHz
   * - RFOUT
     - output
     - 50 ohm
     - RF output
   * - VDDPA
     - supply
     - 3.0 to 3.6 V
     - main stage through the output feed inductor, main-stage gate ladder
   * - VDD
     - supply
     - 1.62 to 1.98 V
     - driver through the interstage feed inductor, bias, linearizer
   * - VSS
     - ground
     -
     - common ground and substrate
   * - IREF
     - input
     - 50 uA into the pin
     - bias reference current; the figures here are taken from a 50 uA
       source with 1 Mohm across it from VDD, 51.13 uA into the pin at tt
   * - PD
     - input
     - 1.8 V CMOS
     - power-down when high

Supplies, bias and power-down
-----------------------------

IREF flows into a diode-connected nfet that keeps conducting in power-down, so
the source that feeds it always has a path. PMOS mirrors copy it into one
diode-connected replica per stage, and each replica sets its common-source gate
through an isolation resistor. The ratios give 12 mA in each stage at tt. The
stack gates hang on res_high_po ladders whose bottoms are diode-connected nfets
at the stack's current density, so each tap follows Vgs over corners. VLIN, the
linearizer's bias, comes from a diode-connected pfet replica of MP on its own
copy of IREF.

The envelope bias adds current at the main gate's bias node as the drive rises.
Its detector sits on the driver drain with its gate held just under threshold
at ff and 85 C and further under it at low temperature, so the boost is largest
at ff and 85 C, where the main device's own expansion is smallest, and
smallest at -40 C. With no drive it adds nothing to the quiescent point. Its
path from the detector to the main gate responds within 10 ns (the project's
envelope_tau row).

PD high opens every mirror leg, pulls both common-source gates to VSS, cuts
the MP replica from VDD and holds VLIN at VSS beside them, turns off the
replica's sink, and opens the driver ladder at both ends and
the main ladder in each of its four resistors, the last by 5 V switches on
VDDPA behind a level shifter. With VDD absent the level shifter holds the main
ladder open whatever PD says. High-value hold ladders keep the stack gates at
quarters of VDDPA and the driver's cascode gate at half of VDD, so no device
takes more than about a quarter of its supply. What draws current in
power-down is the reference diode (the transceiver's 50 uA), the two hold
ladders and leakage.

VLIN is parked at VSS rather than at VDD so that the linearizer's coupling
capacitor keeps about its operating charge through power-down. Parked at VDD,
it held about 1.8 V and pulled the driver's gate below VSS on every wake-up.

The function bench powers up with PD high, releases PD at 300 ns and holds the
gain row 1 us after that, with a -15 dBm carrier throughout. It also prints the
driver gate's lowest cycle mean and the largest Vds and gate-drain voltage of
any driver or stacked device after PD falls, which the project rows wake_vds
and wake_vgd hold to 2.0 V at every corner. The pd bench powers
up with PD high and no input and reads the currents and the stack's Vds once
every node has settled, a second time with VDD at 0 and VDDPA at 3.6 V.

.. list-table:: Power-down, pd bench in CI 28a5b99, extracted core
   :header-rows: 1

   * - Corner
     - VDD and VDDPA, IREF not counted
     - Largest DC Vds
     - VDDPA with VDD absent
   * - tt
     - 5.10 uA
     - 0.925 V
     - 3.60 uA
   * - ss_hot
     - 4.08 uA
     - 0.920 V
     - 3.17 uA
   * - ss_cold
     - 4.32 uA
     - 0.900 V
     - 3.36 uA
   * - ff_cold
     - 6.51 uA
     - 0.990 V
     - 4.20 uA
   * - ff_hot
     - 5.69 uA
     - 0.937 V
     - 3.96 uA

The function bench's gain 1 us after PD falls and its gain in power-down, in
the same run, are in the further figures above. The quiescent bench reads
66.3 mW at tt with PD low (12.38 mA from VDDPA), in the same run.

Application circuit
-------------------

The lumped parts below are outside the drawn core and the main stage. Each
inductor is L in parallel with 15 w0 L, in series with 0.5 ohm of winding
resistance, so that its loss does not carry the DC current. Each lumped
capacitor is C in series with 1 / (15 w0 C). Beside their lumped parts, the
input and interstage matches use the kit's resistors and MIM capacitors, listed
as kit parts.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Q at 836.5 MHz
     - Place
   * - Input shunt capacitor
     - 2.3 pF (cap_mim_m3_1, 34 by 34 um)
     - kit part
     - RFIN to VSS, with the input inductor an L-section
   * - Input series resistor
     - 6 ohm (seventeen res_high_po, 5.73 by 0.5 um, mostly their contact
       heads), sets the driver's gain
     - kit part
     - RFIN to the input DC block
   * - Input DC block
     - about 20 pF (cap_mim_m3_1, 100 by 100 um)
     - kit part
     - in series, large so that the arm moves little between the bands
   * - Input inductor
     - 9.7 nH
     - 15
     - in series to the driver gate
   * - Interstage feed
     - 14.5 nH
     - 15
     - VDD to the driver drain
   * - Driver drain shunt
     - 4.8 pF (three cap_mim_m3_1, 28 by 28 um)
     - kit part
     - driver drain to VSS, holds the gain flat across each band
   * - Interstage series inductor
     - 11.25 nH
     - 15
     - driver drain to the arm resistor, resonant with the main gate near
       867 MHz
   * - Interstage arm resistor
     - 4.6 ohm (twenty-two res_high_po, 5.73 by 0.5 um)
     - kit part
     - in series, sets the main gate's swing against the driver drain's
   * - Interstage DC block
     - 5.0 pF
     - 15
     - in series to the main-stage gate
   * - Output feed
     - 15.0 nH
     - 15
     - VDDPA to the top drain, resonates the stack's output capacitance
   * - Output DC block
     - 8.5 pF
     - 15
     - top drain to RFOUT
   * - Linearizer inductor LP
     - 13.5 nH
     - 15
     - LIN to VDD, steepens MP's capacitance change

Complex-envelope model
----------------------

``model/pa_envelope.sv`` is a real-number SystemVerilog model of the PA's
complex envelope with the envelope bias's memory. It carries the boost into
the main gate's bias node as a first-order state,

``tau db/dt = G e(a) - b``,

where a is the source amplitude, e(a) the detector's settled current at that
amplitude and G the boost mirror's gain, and it reads AM-AM and AM-PM tables
bilinearly at a and at b. The tables hold three boost levels: none, and 1 and
1.5 times the settled boost at input P1dB.

.. list-table:: Model ports
   :header-rows: 1

   * - Port
     - Direction
     - Meaning
   * - ``sample``
     - input
     - each rising edge takes one sample
   * - ``step``
     - input, real
     - time since the previous sample (s)
   * - ``in_i``, ``in_q``
     - input, real
     - the source's open-circuit envelope behind 50 ohm (V)
   * - ``out_i``, ``out_q``
     - output, real
     - the load envelope (V)
   * - ``boost``
     - output, real
     - the state b (uA)
   * - ``beyond``
     - output
     - the drive lies above the table

The table is read at start-up from ``+table=FILE``: header lines ``rows N``,
``levels L``, ``boost b1 .. bL`` (uA), ``tau_ns`` and ``gain``, then N rows of
input amplitude, detector current and an output amplitude and phase for each
level, in rising input amplitude. A short or malformed table stops the
simulation. The first sample starts the state settled, and the update is exact
for an input that moves linearly between samples, so a constant drive shows no
memory and any sample spacing is stable. ``model/pa_envelope_run.sv`` drives it
from a file of samples, as the model bench does, and ``model/pa_envelope_tb.sv``
is its self-checking testbench. Icarus 13 builds both with ``iverilog -g2012``.

The model bench makes one table a corner and band from the extracted core: its
own ramp, three runs with the boost forced to each level at six held drives
over the top 20 dB of the ramp, and the bias bench's envelope steps, which give
tau (the path from the detector's drain, 9.5 ns at ff_hot to 13.1 ns at
ss_hot) and G (13.2 to 13.7). Where the settled boost at input P1dB is under
2 uA, as at ss_cold, the levels are 0, 2 and 3 uA. Against a constant-drive
transient 3 dB below input P1dB it agrees within 0.017 dB and 0.018 deg at
every corner in both bands (rows model_gain and model_phase).

Two tones on the transistors, each 6 dB below output P1dB, against the model
at the same tone power, in CI 28a5b99 (the products are in dBc, the
difference the model against the transistors at their own tone power):

.. include:: twotone.rst

The model holds the transistors within 0.37 dB at 4 MHz and 0.79 dB at 10 MHz
at every corner in both bands (rows twotone, twotone_10mhz,
twotone_10mhz_hot and twotone_10mhz_band8 hold 1 dB at tt and ff_hot, at most
0.44 dB). With one time constant for a path of two poles of like size it reads
up to 0.37 dB pessimistic at 4 MHz at ff_hot, and up to 0.8 dB optimistic at
10 MHz, most at ff_cold and ss_hot. Its tables start at the ramp's -21 dBm
and hold the first row's gain below it, which at ff_cold, where input P1dB is
-13.5 dBm, leaves it up to 0.37 dB optimistic at 4 MHz.

.. image:: plots/imd3_spacing.png

IMD3 against tone spacing comes from ``make spacing`` at commit 28a5b99 (its 4
and 10 MHz points equal CI 28a5b99's). At 1 MHz the model reads within 0.15 dB
of the transistors at both corners in both bands. The transistors' IMD3 worsens
with the spacing, most on the lower product, because the boost lags the
envelope.

W-CDMA ACLR
-----------

An uplink of the 12.2 kbps reference measurement channel (DPDCH at spreading
factor 64 and DPCCH at 256, beta_c 8/15 and beta_d 15/15, HPSK scrambling with
a seeded long code, root-raised cosine with roll-off 0.22 at 3.84 Mcps) drives
the model. The record is 4096 chips at 8 samples a chip, periodic and shaped in
the frequency domain, with a peak-to-average ratio of 3.4 dB. ACLR is the power
through the same filter at +-5 MHz (ACLR1) and +-10 MHz (ACLR2) against the
channel's, on the worse side. The mean input power steps on a fixed 0.25 dB
grid, and each figure is the highest output power below which ACLR1 stays
under its limit. Output power is the channel's power through the filter.

.. include:: aclr.rst

.. image:: plots/aclr.png

At tt ACLR1 reaches -40 dBc at 14.19 dBm (2.3 dB under P1dB) and -33 dBc at
15.67 dBm (0.8 dB under) in band 5, with ACLR2 at -65 and -59 dBc there. The
least output power at -33 dBc is 13.84 dBm (ff_hot, band 5), where the boost
carries P1dB and the PA compresses sooner. At ff_cold in band 8 ACLR1 stays
under -33 dBc until the uplink's peaks reach the table's end, so only a bound
is given. Each figure comes from the model, which reads 10 MHz two-tones up to
0.8 dB better than the transistors, so the powers here may be a few tenths of a
dB high. The table and curve come from CI 28a5b99.

Limits of use
-------------

- The PA serves band 5 and band 8 on one tuning. Output P1dB is at least
  14.59 dBm at every corner in both bands in CI 28a5b99, with every drawn
  cell extracted, lowest at ss_hot, and at least 15.32 dBm at the eight corner
  crossings (design notes, "Corner crossings with XM1 at l = 0.17").
- The linearizer does not halve AM-PM: the stretch row ampm_halved fails at
  1.59 at tt, 0.41 deg without the linearizer against 0.26 deg with it, and at
  0.96 with exactly 50 uA into IREF (0.34 and 0.35 deg). AM-PM is largest at
  ff_hot, 1.67 deg in band 5 and 2.47 deg in band 8. With exactly 50 uA into
  IREF the ramp reads 0.35 and 0.80 deg at tt and 1.93 and 2.84 deg at ff_hot,
  in bands 5 and 8 (``signoff sim`` of the ramp at commit da59f8a's circuit),
  all far inside the 6 deg row.
- The small-signal gain peaks near 430 MHz, 7 to 8.5 dB above its in-band value
  (see the typical curves).
- IMD3 at tt is 1.12 dB inside its -30 dBc row in band 5 and 0.95 dB in band 8,
  on the model with the boost's memory. The transistors at 4 MHz read -31.17
  and -31.03 dBc, and at 10 MHz -30.08 and -29.66 dBc. IMD3 at ff_hot in
  band 8 reads -28.39 dBc on the transistors at 4 MHz, where the specification
  does not hold it.
- Each stacked device is designed for a peak Vds under 2.0 V at P1dB into
  50 ohm (1.55 V at most, ss_cold). Overdrive and load mismatch are beyond
  the specification and have no bench in the project yet. The fourth design
  review's runs at ff_cold, on the design before this tuning, put the top
  device at 2.55 V into a 3:1 VSWR at the worst of four phases and at 2.05 V
  with 10 dB of overdrive into 50 ohm, so neither is a safe condition of use.
- Wake-up from power-down, with a -15 dBm carrier present, keeps every driver
  and stacked device under 1.47 V of Vds and 1.24 V from gate to drain at every
  corner, and the driver's gate mean no lower than 2 mV above VSS (rows
  wake_vds and wake_vgd). Before the linearizer's bias was parked at VSS in
  power-down, its coupling capacitor pulled the driver's gate to -0.55 V on
  every wake-up and put 2.10 V from gate to drain at ff_cold. In power-down
  MP's gate sits at VSS, so MP's oxide holds all of VDD (1.98 V at ff_cold), inside
  the 2.0 V design target. Only PD asserted with the supplies up was
  simulated; a wake-up while VDDPA or VDD is still rising was not.
- The matches assume a 50 ohm source and load. No ESD or package was
  simulated.

Drawn core
----------

.. image:: plots/pa_main.png
.. image:: plots/pa_driver.png
.. image:: plots/pa_linearizer.png
.. image:: plots/pa_bias.png
.. image:: plots/pa_envbias.png

The pictures are KLayout renderings of the GDS that ``make layout`` draws, made
by ``make plots``. The drawn cells take 33419 um2 (main stage), 11183 um2
(driver), 22555 um2 (linearizer), 24810 um2 (bias) and 6084 um2 (envelope
bias). DRC is clean in KLayout and Magic and LVS matches all five
(signoff/core.toml in the same CI run).

The results table is written by ``make results`` (``doc/results.tcl``) from the
values of a whole signoff run, and the curves by ``make plots``
(``doc/datasheet.gp``). Both were made from the CI run named above.
