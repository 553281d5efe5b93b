digstack power amplifier
========================

digstack is the transmit power amplifier of a sub-GHz cellular transceiver, in
SKY130 at 836.5 MHz. A two-stack nfet_01v8 driver on the 1.8 V supply feeds a
four-stack nfet_01v8 main stage on the 3.3 V supply. A PMOS linearizer at the
driver gate pre-distorts the phase for both stages. A replica current-mirror
bias, fed from a 50 uA reference, sets both common-source devices, and
res_high_po ladders set the stack gates. An envelope detector on the driver
drain raises the main gate's bias with the drive, most at ff and 85 C. In
power-down only the reference diode, two high-value hold ladders and leakage
draw current. The driver, linearizer and bias are drawn. The main stage and the
envelope bias are schematics, and the interstage and output matches and the
linearizer inductor are lumped parts with a Q of 15 that the application
provides.

Results
-------

The results table below comes from one whole CI run, ``bash .ci/run`` in a
clean clone of commit d158ac0 with an empty HOME, at all five corners. The
source column says what was simulated:

- *extracted core*: the driver, linearizer and bias from their extracted
  layouts (capacitance only, parallel devices merged), the main stage, matches
  and linearizer inductor from their schematics;
- *model*: the complex-envelope model in Icarus, with tables made at that
  corner from the extracted core.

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
stretch row s11 is missed at -9.995 dB, and the stretch row ampm_halved is
missed (0.14): the PA without the linearizer reads 0.11 deg of AM-PM against
0.78 deg with it. The rows marked with samples give the worst of their
fixed-seed mismatch samples at tt. The specification holds PAE, quiescent
power and IMD3 at tt only; pd_current, twotone, envelope_tau, replica_ripple,
gate_shift, bias_tau, gain_ceiling and pd_vds are the project's own rows.

P1dB, AM-PM and PAE come from one transient whose input rises 0.4 dB every
100 ns from -21 dBm available until 4 dB past that corner's own input P1dB,
on Gear steps of at most 10 ps. AM-PM is the peak-to-peak output phase from
-20 dBm input up to input P1dB. IMD3 is taken on the model with two tones 4 MHz
apart, each 6 dB below the output P1dB. The model is memoryless, so the twotone
bench holds it at tt against a two-tone on the transistors, where the envelope
bias's memory shows: -30.50 dBc on the transistors against -30.80 dBc on the
model.

The benches print more than the rows hold. From the same run:

.. list-table:: Further figures
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - Source
   * - Input P1dB
     - -9.55 dBm
     - -10.43 dBm
     - -11.19 dBm
     - -15.65 dBm
     - -7.61 dBm
     - extracted core
   * - PAE at P1dB
     - 37.1 %
     - 31.6 %
     - 37.2 %
     - 24.4 %
     - 26.2 %
     - extracted core
   * - Least Vds of a stacked device at P1dB
     - 0.16 V
     - 0.19 V
     - 0.13 V
     - 0.23 V
     - 0.17 V
     - extracted core
   * - Peak Vsg of MP over the ramp
     - 1.30 V
     - 1.22 V
     - 1.40 V
     - 1.30 V
     - 1.22 V
     - extracted core
   * - Main gate's rise from the envelope bias, at P1dB
     - 9.4 mV
     - 5.9 mV
     - 0.7 mV
     - 0.8 mV
     - 34.2 mV
     - extracted core
   * - imd3_dbc, two tones on the model
     - -30.80 dBc
     - -30.50 dBc
     - -30.92 dBc
     - -28.45 dBc
     - -31.81 dBc
     - model
   * - imd3_est_dbc, from the ramp bench's own tables
     - -30.79 dBc
     - -30.48 dBc
     - -30.90 dBc
     - -28.46 dBc
     - -31.81 dBc
     - extracted core
   * - Gain error of the model
     - 0.006 dB
     - 0.006 dB
     - 0.005 dB
     - 0.004 dB
     - 0.008 dB
     - model against the extracted core
   * - Phase error of the model
     - 0.017 deg
     - 0.015 deg
     - 0.017 deg
     - 0.017 deg
     - 0.013 deg
     - model against the extracted core
   * - Function gain 1 us after PD falls
     - 27.29 dB
     - 26.27 dB
     - 27.79 dB
     - 30.45 dB
     - 22.53 dB
     - extracted core
   * - Gain in power-down, same bench
     - -87.6 dB
     - -87.8 dB
     - -87.4 dB
     - -88.1 dB
     - -87.1 dB
     - extracted core

IMD3 at ff_cold, -28.5 dBc, is worse than at tt, where the specification holds
it. The two IMD3 figures differ
only in the ramp they come from: the model bench runs its own ramp on 10 ps
trapezoidal steps, the ramp bench on 10 ps Gear steps. The main gate's rise is
the envelope bias at work: largest at ff and 85 C, where the fixed bias lacks
expansion, and under a millivolt at -40 C.

Typical curves
--------------

.. image:: plots/gain.png
.. image:: plots/ampm.png
.. image:: plots/pae.png
.. image:: plots/sparam.png

The small-signal gain peaks well below the carrier, near 560 MHz (34.2 dB at tt
and 38.8 dB at ff_cold in the CI run of commit d158ac0), and falls about 0.03 dB/MHz through 836.5 MHz, so the
band from 824 to 849 MHz sees about 0.7 dB of gain slope. K stays above 1 and
B1 positive from 50 MHz to 6 GHz at every corner, so the peak is not an
instability, but the filtering ahead of the PA must take care of signals near
560 MHz.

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
     - RF input, 836.5 MHz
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
     - bias reference current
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

PD high opens every mirror leg, pulls both common-source gates to VSS, turns
off the MP replica and its sink, and opens the driver ladder at both ends and
the main ladder in each of its four resistors, the last by 5 V switches on
VDDPA behind a level shifter. With VDD absent the level shifter holds the main
ladder open whatever PD says. High-value hold ladders keep the stack gates at
quarters of VDDPA and the driver's cascode gate at half of VDD, so no device
takes more than about a quarter of its supply. What draws current in
power-down is the reference diode (the transceiver's 50 uA), the two hold
ladders and leakage.

The function bench powers up with PD high, releases PD at 300 ns and holds the
gain row 1 us after that, with a -15 dBm carrier throughout. The pd bench powers
up with PD high and no input and reads the currents and the stack's Vds once
every node has settled, a second time with VDD at 0 and VDDPA at 3.6 V.

.. list-table:: Power-down, pd bench in the CI run of commit d158ac0, extracted bias
   :header-rows: 1

   * - Corner
     - VDD and VDDPA, IREF not counted
     - Largest DC Vds
     - VDDPA with VDD absent
   * - tt
     - 5.10 uA
     - 0.901 V
     - 3.60 uA
   * - ss_hot
     - 4.07 uA
     - 0.905 V
     - 3.17 uA
   * - ss_cold
     - 4.32 uA
     - 0.981 V
     - 3.36 uA
   * - ff_cold
     - 6.51 uA
     - 0.990 V
     - 4.20 uA
   * - ff_hot
     - 5.24 uA
     - 0.901 V
     - 3.98 uA

The function bench's gain 1 us after PD falls and its gain in power-down, in
the same run, are in the further figures above. The quiescent bench reads
66.6 mW at tt with PD low (12.28 mA in the main stage).

Application circuit
-------------------

The lumped parts below are outside the drawn core and the main stage. Each
inductor is L in parallel with 15 w0 L, in series with 0.5 ohm of winding
resistance, so that its loss does not carry the DC current. Each lumped
capacitor is C in series with 1 / (15 w0 C). The input match uses the kit's
resistor and MIM capacitors with a lumped inductor.

.. list-table::
   :header-rows: 1

   * - Part
     - Value
     - Q at 836.5 MHz
     - Place
   * - Input series resistor
     - 26 ohm (four res_high_po, 5.73 by 0.6 um; an operating point with
       the kit's tt models)
     - kit part
     - RFIN to the input DC block
   * - Input DC block
     - about 5 pF (cap_mim_m3_1, 50 by 50 um)
     - kit part
     - in series, resonates with the input inductor
   * - Input inductor
     - 18.5 nH
     - 15
     - in series to the driver gate
   * - Interstage feed
     - 14.5 nH
     - 15
     - VDD to the driver drain, cancels its output capacitance
   * - Interstage series inductor
     - 9.5 nH
     - 15
     - driver drain to the interstage DC block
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

``model/pa_envelope.sv`` is a real-number SystemVerilog model with ports
``in_i``, ``in_q`` (the source's open-circuit envelope behind 50 ohm, volts),
``out_i``, ``out_q`` (the load envelope, volts) and ``beyond`` (the drive lies
above the table). It reads its table at start-up from ``+table=FILE``: a line
``rows N`` and N rows of input amplitude, output amplitude and phase in degrees,
in rising input amplitude. A short or malformed table stops the simulation.
``model/pa_envelope_run.sv`` drives it from a file of samples, as the model
bench does, and ``model/pa_envelope_tb.sv`` is its self-checking testbench.
Icarus 13 builds both with ``iverilog -g2012``.

The model bench writes one table a corner, ``model.table`` in its run folder,
from its own ramp on the extracted core, one row per 0.05 dB of drive from
-21 dBm to where that ramp ended.
It is a quasi-static model: it has no memory, no frequency response and no
harmonics, and it holds only over the span of the ramp. Against a
constant-drive transient 3 dB below input P1dB it agrees within 0.008 dB and
0.017 deg at every corner (results above).

Limits of use
-------------

- Output P1dB at ff_hot is 14.15 dBm, 0.15 dB above the limit, in the CI run
  of commit d158ac0. A larger boost mirror gave 15.44 dBm there but cost
  0.5 dB of IMD3 at tt (design notes, "Envelope-following main bias"). The
  main stage and the envelope bias are still schematics; their layouts are
  open (signoff/pending), and their parasitics may move this figure.
- The five corner crossings that ``make crossings`` runs meet every row
  (design notes, "Corner crossings with the envelope bias"). Output P1dB there
  is 15.8 to 17.8 dBm.
- The linearizer does not halve AM-PM. The PA without it reads less AM-PM than
  the PA with it (0.11 against 0.78 deg at tt), so VLIN sits on the
  over-correcting side.
- S11 at tt is -9.995 dB, just outside the stretch row's -10 dB, and the
  small-signal gain peaks near 560 MHz, 7 dB above its in-band value (see the
  typical curves).
- IMD3 with the envelope bias is 0.30 dB worse on the transistors than on the
  memoryless model at tt (twotone row), and -28.5 dBc on the model at ff_cold.
- Each stacked device is designed for a peak Vds under 2.0 V at P1dB. Drive
  beyond each ramp's end, 4 dB past its own P1dB, was not characterised.
- The matches assume a 50 ohm source and load. No load mismatch, ESD or
  package was simulated.

Drawn core
----------

.. image:: plots/pa_driver.png
.. image:: plots/pa_linearizer.png
.. image:: plots/pa_bias.png

The pictures are KLayout renderings of the GDS that ``make layout`` draws, made
by ``make plots``. The drawn cells take 11183 um2 (driver), 22555 um2
(linearizer) and 24607 um2 (bias). DRC is clean in KLayout and Magic and LVS
matches all three (signoff/core.toml in the same CI run).

The results table is written by ``make results`` (``doc/results.tcl``) from the
values of a whole signoff run, and the curves by ``make plots``
(``doc/datasheet.gp``). Both were made from the CI run named above.
