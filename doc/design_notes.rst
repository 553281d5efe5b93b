Design notes
============

These notes keep each failure met while the PA was brought up, with its cause
and the fix. Figures name the run that showed them and say whether they come
from the schematic or from the extracted core. Until the sections on the main
stage's and envelope bias's layouts, the extracted core is the driver,
linearizer and bias, and the main stage and envelope bias are schematics. From
those sections on, all five drawn cells are extracted. A "scratch run" is a plain ngspice
deck run outside signoff, without the kit's compatibility mode (see that note),
so its figures are indicative only. The first sections come from the first
transistor cut, where every figure is from the schematic.

Lumped loss models
------------------

The plan modelled an inductor's Q with a fixed parallel resistor and a capacitor's
with a fixed series one. Both give Q = 15 f0 / f, so they add damping above the
band that a real part does not have, and K and B1 could pass falsely up to 6 GHz.

We use frequency-shaped losses instead. An inductor is L in series with R parallel
Lb, where R = 2 w0 L / 15 and Lb = R / w0, plus 0.5 ohm of DC resistance. A match
capacitor is C in series with R parallel Cs, where R = 2 / (15 w0 C) and
Cs = 7.5 C. Both have Q = 7.5 (x + 1/x) with x = f / f0, which is 15 at 836.5 MHz
and higher at every other frequency. Lb carries the DC current, so no feed drops
more than the 0.5 ohm allows. The effective L is 16/15 of L, and the effective C
is 15/16 of C, at f0.

Gain far over budget
--------------------

The first blocks put together gave 37.3 dB of small-signal gain at tt (a
scratch S-parameter run of the whole PA), against a 26 dB budget. The input P1dB
then sits near -20 dBm, at the start of the AM-PM span. The driver chain alone
gave 17 to 19 dB, because nothing loaded its gate, and the main stage's 101 ohm
damping resistor left it 3 dB over its own budget.

Fix: the main-stage damping resistor is 39 ohm, and the driver gate now has its
own damped bias network (77 ohm to a 10 pF bypass, then the isolation resistor
to VGD1). The PA gives 27.7 dB at tt (``signoff sim signoff/pa.toml sparam
--corner tt``).

Oscillation near 2.2 GHz with the linearizer
--------------------------------------------

With the linearizer at the driver gate, K fell to -1.5 and S11 rose to 1.54 at
2.23 GHz at tt, while pa_nolin was stable. The series resonance of LP with MP
loads the gate inductively above 1.5 GHz, and the cascode driver's input then
shows negative resistance. A resistor in series with the CG gate capacitor and a
stiffer VLIN did not help.

Fix: a 33 ohm gate stopper between the driver gate node and XM1's gate. K
rose above 20 at tt.

Output negative resistance at ss_hot
------------------------------------

At ss_hot, K and B1 went negative between 2.1 and 4.5 GHz, with the magnitude of S22 up to 1.03.
The main stack's output conductance turns negative there. Gate resistors in
series with XM2 to XM4 made it worse.

Fix: a snubber of 0.3 pF and 49 ohm from the top drain to VSS. It costs 0.05 dB
at f0. In the whole sign-off run K is at least 57 at every corner and B1 stays
positive.

Numerical ringing in the transient
----------------------------------

With no input, trapezoidal integration left bursts of up to 25 mV on RFOUT, which
is 2.5 deg of phase at -20 dBm input. A ramp that started 30 dB too low (a
wrong constant in the source, since fixed) showed it as random gain and phase.
Gear integration is clean after the first cycles at about the same speed, so
every transient bench uses ``method=gear``.

Gear stalls on the power-up start
---------------------------------

The function bench starts from zero and powers up (below). With Gear
integration it slowed to hundreds of microseconds of CPU per step after PD fell
and finally stopped with "timestep too small" at 83 ns, naming the output
snubber's node. The same deck with the trapezoidal rule ran 120 ns in 38 s.
The function bench therefore keeps the trapezoidal rule. Its gain is an average
over 50 cycles at -15 dBm, where the ringing above is 30 dB down.

Power-down operating point
--------------------------

The operating point with PD high does not converge. The driver's middle node
floats up to about 1.6 V in power-down, held only by the CG device's
subthreshold current and the p-well diode's leakage, and Newton iteration
fails there. The fallback transient operating point then timed out in the
function bench.

Fix: the function bench starts from zero with ``uic`` and raises both supplies
in 10 ns with PD high, which is a power-up. PD then stays high until 300 ns, so
that the bias nodes reach their power-down state before the wake-up.

Slow linearizer gate
--------------------

CP is about 54 pF, so MP's gate settles through its bias resistor and VLIN's
source resistance. With one replica finger VLIN was 9 kohm, a 500 ns time
constant, which is neither quasi-static for the ramp nor fast at wake-up. The
first cut gave the replica ten fingers on 100 uA. It now has twenty on 200 uA
(see the bias settling note below).

Bias mirror error over corners
------------------------------

Each replica sits at Vds = Vgs while its CS device sits at a quarter or half of
its supply. With L = 0.15 um the output conductance makes the CS current 25 to
31 % high at ff_cold and 13 to 15 % low at ss_cold (bias-block bench, one finger
of each stack on the bias), against a 10 % budget. A cascoded replica cannot
reach the same Vds without a level shift, and the plan allows no amplifier in
the bias. The error is left as it is. It shows in the quiescent bench as 12.3 mA
at ss_hot and 14.9 mA at ff_cold from VDDPA.

We kept it and showed it harmless instead of bringing it within the budget. The
quiescent bench now prints each stage's current, read across its feed
inductor's winding resistance. With the filtered replica (schematic, one
quiescent run a corner) the main stage draws 12.2 mA at tt, 12.2 mA at ss_hot,
11.1 mA at ss_cold and 14.7 mA at ff_cold, and the driver 12.4, 11.2, 10.3 and
16.3 mA. The main stage's mirror ratio was then chosen with this error in place
(see the class-AB note below), so p1db holds at ff_cold, where the current is
highest, and at ss_cold, where it is lowest. Quiescent power at ff_cold is
88 mW, under the 100 mW that the specification holds at tt.

The quiescent bench's eight mismatch samples at tt (whole CI run of commit
0c12d14) spread the main stage's current from 10.8 to 14.2 mA (12.0 mA without
mismatch), the driver's from 10.8 to 13.8 mA (12.4 mA), VLIN from 0.671 to
0.685 V (0.677 V) and the quiescent power from 57.8 to 72.8 mW.

The mismatch runs draw one mismatch value for each mirror leg. The kit's
models scale the mismatch with the device's own area, not with ``m``, so a leg
of 24 fingers gets the spread of a single finger. The quiescent and gain
mismatch rows are therefore pessimistic, and the extracted bias, which merges
each leg into one device, keeps the same property.

Bias settling after power-down
------------------------------

The function bench of the first cut (``signoff sim signoff/pa.toml function
--corner tt``, schematic) showed the driver gate settling in 444 ns and MP's
gate in 599 ns after PD falls, against the plan's 50 ns. Two things were wrong.
The figure came from single cycles of trapezoidal ripple on main_gate4, whose
step is only 24 mV, and no resistor sizing can bring a real wake-up under 50 ns,
because the clamps empty the CS bias nodes in power-down and only the mirror
legs refill them (13.5 pF on 240 uA needs 47 ns of slewing alone). What the
ramp needs is a small-signal time constant under 50 ns on every bias node, so
that it stays quasi-static.

The bias bench now measures that time constant directly. A test current at each
bias node gives the frequency at which the node's impedance has fallen 3 dB,
and the project's row bias_tau holds the slowest to 50 ns. With the first cut's
sizes it read 80 ns on the driver gate and 104 ns on MP's gate at tt, because CP
(54 pF) charges through both bias sources in series. We made MP 64 fingers and
CP 36 pF (20 units), cut the driver's isolation resistor to 200 ohm, doubled the
driver replica to four fingers and the linearizer replica to twenty, and cut
MP's bias resistor to 350 ohm. The bias bench then read 37.6 ns at tt and
47.6 ns at ss_hot (schematic). LP grew to 13.5 nH to keep x with the smaller MP.

The function bench now holds PD high for 290 ns after the supplies rise, so the
clamps empty the bias nodes first, and it prints the wake-up of every node that
steps with PD from cycle means. The function row still holds the gain 1 us
after PD falls.

Linearizer side and size of the correction
------------------------------------------

MP's C-V inflection sits at Vsg 0.91 V at tt, and its transition is about 0.5 V
wide, not the 35 mV the plan assumed. MP swings about 0.1 V at the driver gate
when the PA compresses, so MP works on a nearly straight part of the curve and
the correction is small. The linearizer bench at tt (``signoff sim
signoff/pa.toml linearizer --corner tt``) shows pa_nolin's output phase falling
0.81 deg from -20 dBm to P1dB, and 1.57 deg peak to peak. With VLIN 0.21 V on
the inversion side of the inflection the net shift is 0.00 deg and the peak to
peak 1.22 deg, so that side opposes pa_nolin's AM-PM as it should. The ratio is
1.29, short of the stretch target of 2. The gate swing is set by the driver's
voltage gain (about 8), so a larger correction needs a lower driver voltage
gain or a narrower C-V transition.

The repairs since then have removed most of pa_nolin's AM-PM, and the linearizer
now over-corrects. In the whole CI run of commit 0c12d14 (linearizer bench at
tt, extracted core, 5 ps step, phase after the 21-cycle running mean) pa_nolin's
phase moves +0.03 deg from -20 dBm to P1dB and 0.34 deg peak to peak, while the
PA with the linearizer moves +0.82 deg and 0.92 deg peak to peak. The ratio is
0.37. The filtered main replica no longer lets the CS gate's bias fall with
drive, and that fall was what made pa_nolin's phase lag. MP with 64 fingers
still pushes the phase as far as it did with 96, because x and VLIN are
unchanged. Both figures are far inside the 6 deg row. The next step is to bring
VLIN nearer MP's inflection (a res_high_po from the replica's drain to its gate,
as the bias schematic notes) or to use fewer MP fingers, and to take the sign
again from pa_nolin's ramp at every corner. We did not do it in this round.

Block benches without the kit's compatibility mode
--------------------------------------------------

The block benches and the scratch runs used plain ngspice, while signoff runs
every deck with the kit's settings (``ngbehavior=hsa`` among them). The same
deck then gives different figures. At ff_cold the ramp's small-signal gain was
30.7 dB in a scratch run and 31.8 dB under signoff, and output P1dB 16.5 dBm
against 12.9 dBm. Only figures from ``signoff sim`` or ``signoff run`` are
quoted in the README. A scratch deck must copy signoff's ``.spiceinit`` into its
run folder.

Soft compression at ff_cold
---------------------------

In the whole sign-off run of commit 8678b8f the ramp at ff_cold gives an output
P1dB of 12.9 dBm, against the 14 dBm limit, although the stage saturates near
18.5 dBm. The gain falls steadily from 31.8 dB at -25 dBm input, so the 1 dB
point comes early. Two scratch ramps under signoff's settings show where it is
not: a stiffer main-gate bias (isolation resistor cut from 500 to about 80
ohm) gives 11.5 dBm, so the self-bias of the class-AB gate helps, and the PA
without the linearizer droops too, reaching 1 dB at about 15 dBm. The main
stage at ff's higher current and low capacitors is the likely place.

The cause was the main replica rectifying the carrier (next note). With the
replica filtered, a ramp at ff_cold on the schematic with the old 10 ps step
gave 13.7 dBm, and the gain still fell from the start of the ramp while every
stacked device kept at least 0.33 V of Vds at P1dB. The rest of the droop is
the class-AB curve of the main CS device at ff's 14.7 mA: its current clips on
the negative half-cycle before the stack reaches its knee. The class-AB note
below gives the current that was chosen.

Main replica rectifying the carrier
-----------------------------------

In the first cut the main CS gate's cycle mean fell 58 mV by -9 dBm input at
ff_cold, and 17 mV at tt. The diode-connected replica sat 500 ohm behind the
gate's bias node, which the 39 ohm damping resistor and the 6 pF bypass leave at
about 60 % of the gate swing. The replica rectified that ripple. Its mean
current is held by the mirror, so its mean gate voltage fell as the ripple grew,
and the CS gate followed.

Fix: the isolation resistor is 1 kohm and the replica's side carries 3.6 pF to
VSS (53 ohm at f0), so the replica sees about 5 % of the bias node's ripple. The
ramp prints each CS gate's cycle-mean shift from -20 dBm to P1dB, and the
project's row gate_shift holds it to 10 mV. The whole CI run of commit 0c12d14
reads 0.27 mV at tt, 0.10 mV at ss_hot, 0.13 mV at ss_cold and 0.24 mV at
ff_cold (extracted core), and output P1dB at ff_cold is 14.8 dBm.

Time step and simulator noise
-----------------------------

The ramp kept a 10 ps maximum step from the first cut, never checked against a
shorter one. At tt a 5 ps step moved output P1dB from 16.71 to 16.58 dBm, AM-PM
from 1.13 to 0.99 deg and imd3_est_dbc from -29.9 to -30.2 dBc (schematic, both
runs of the same netlist). A 20 ps step gave 16.18 dBm. Constant-drive runs at
-20 dBm input settle the small-signal gain at 27.41 dB with 10 ps, 27.46 dB with
5 ps and 27.47 dB with 2.5 ps, and the phase at -106.83, -106.58 and -106.51
deg. The ramp now uses 5 ps, checked once against 2.5 ps at tt on the extracted
core: output P1dB 16.372 against 16.386 dBm, AM-PM 0.923 against 0.903 deg,
PAE 35.30 against 35.40 % and imd3_est_dbc -30.94 against -31.10 dBc (two runs
of ``signoff sim signoff/pa.toml ramp --corner tt`` on the same netlist, the
second with the step halved). Both figures of the check are well inside the
0.05 dB and 0.1 deg that the plan allows. Tighter tolerances (reltol 1e-4 and 1e-5), a
higher Gear order and KLU did not help, and KLU stopped on a deep n-well diode
with "timestep too small".

The same runs show about 0.1 deg rms of cycle-to-cycle phase noise at -20 dBm
and 0.01 dB of gain noise, whatever the step. Over the 2500 cycles of the AM-PM
span that noise alone reads as 0.4 to 0.7 deg peak to peak, which was most of
the first cut's AM-PM figure. AM-PM is now read after a running mean over 21
cycles, which is 0.1 dB of the ramp's drive, and the measurement tests show
that the mean removes a +-0.5 deg alternating error and keeps a known AM-PM.

A 5 ps ramp over the first cut's span (-25 to -3 dBm) took 29 minutes of CPU.
The ramp then ran from -21 dBm, which leaves the first dB for the small-signal
reference, to -6 dBm, 4 dB past the highest input P1dB over the corners
(-9.8 dBm at tt). It now ends at each corner's own compression (see "Where the
ramp ends"). Even so, the four ramps and the two ramps of the linearizer
bench each take 18 to 23 minutes of CPU in single runs, and about 22 minutes of
wall time in the whole CI run of commit 0c12d14 with all eight cores busy,
which is past the 20 minutes aimed at for a single run. That CI run took 26
minutes and 135 minutes of CPU. Whole runs of the same circuits do not repeat
to the last digit: the runs of commits ae20004, 0c12d14 and f9c1e78 spread
output P1dB by up to 0.03 dB and AM-PM by up to 0.04 deg, which sets how far
apart two figures must be before they say anything. Two clean builds of the
layout write the same extracted capacitors in a different order (compared
after sorting), and that order alone moves ngspice's figures. The ramp at tt
on this machine's own build read 16.401 dBm and 0.968 deg, and the same
commit's CI build 16.395 dBm and 0.898 deg, so the AM-PM spread between builds
can reach 0.07 deg.

Stack swing division
--------------------

At tt the first cut's small-signal division of the output swing over XM1 to XM4
was 0.22, 0.28, 0.30 and 0.20 (an AC run at f0 on the schematic), and at P1dB
XM2 and XM3 reached the knee (0.15 V minimum Vds) while XM4 kept 0.24 V. The same
held at ff_cold. A sweep of the gate capacitors (AC runs at tt, ss_hot, ss_cold
and ff_cold) showed that XC2 moves swing between XM1 and XM2 and XC4 between XM3
and XM4, in the same direction at every corner. XC2 is now 1.37 pF and XC4
0.32 pF, which gives 0.25, 0.22, 0.27 and 0.26 at tt, 0.21, 0.23, 0.29 and 0.28
at ff_cold, and 0.22, 0.19, 0.27 and 0.32 at ss_cold.

The DC division cannot be held the same way. The ladder sets XM1 to XM3 by
resistor ratios, while XM4's Vds is one Vgs plus the drop on the ladder's top
resistor. XM4 therefore takes the Vgs spread of the corners and XM1 to XM3 the
supply spread: 0.70, 0.71, 0.71 and 0.87 V at ss_cold (3.0 V), 0.94, 0.93, 0.92
and 0.80 V at ff_cold (3.6 V). The AC division above follows it in the right
direction, because XM4 takes more of the swing at ss, where it has more headroom.

Class-AB point of the main stage
--------------------------------

The main stage's current is set by the fingers of its PMOS mirror leg (24 for
12 mA at tt). The same knob moves output P1dB at ff_cold, where the mirror error
adds 20 % and the CS device's current clips before the stack reaches its knee,
and the shape of the gain curve at tt, which sets imd3_est_dbc. We tried 16, 18,
20 and 24 fingers in single ramps (``signoff sim signoff/pa.toml ramp``):

.. list-table::
   :header-rows: 1

   * - Fingers
     - Run
     - P1dB tt
     - imd3_est_dbc tt
     - P1dB ff_cold
   * - 16
     - schematic, 10 ps
     - 17.67 dBm
     - -26.7 dBc
     - 15.87 dBm
   * - 20
     - schematic, 10 ps
     - 17.03 dBm
     - -29.4 dBc
     - 14.36 dBm
   * - 24
     - schematic, 10 ps
     - 16.71 dBm
     - -29.9 dBc
     - 13.69 dBm
   * - 18
     - extracted core, 5 ps
     - not finished
     - not finished
     - 15.90 dBm
   * - 20
     - extracted core, 5 ps
     - not finished
     - not finished
     - 15.49 dBm
   * - 24
     - extracted core, 5 ps
     - 16.40 dBm
     - -30.9 dBc
     - 15.14 dBm

Fewer fingers give more expansion before the knee at tt, which makes the
estimate worse, while they help ff_cold. The tt runs of 18 and 20 fingers on the
5 ps step ran past signoff's 30-minute time-out on a loaded machine and gave no
figure. We kept 24 fingers. With the rebalanced gate capacitors (stack swing
division note) the 5 ps ramps on the extracted core give 16.37 dBm and
-30.9 dBc at tt, 14.71 dBm at ss_hot, 15.74 dBm at ss_cold and 14.78 dBm at
ff_cold. The estimate stays short of the -33 dBc that the plan aims at, so
the imd3 row keeps 0.9 dB of margin at tt before the model exists. Its
fault must be chosen against that margin.

In these runs the driver does not compress within the ramp (its voltage gain
stays at 3.9 from -21 to -6.7 dBm input at tt), so driver_backoff_db is only
the lower bound from the ramp's end, 3.8 dB at tt. It fell from the first
cut's 7.5 dB when the ramp was shortened to end at -6 dBm, not because the
driver works harder.

Drawn core
----------

The driver, linearizer and bias are drawn by one Magic Tcl script each in
``layout/``, from the kit's device generators, and extracted by
``layout/extract.tcl`` with parallel devices merged and capacitance only. Each
pa bench simulates the three merged netlists in place of their schematics. These
things came up on the way, each checked with ``signoff run signoff/core.toml
--only drc,lvs,pex``.

- A res_high_po of l = 0.5 um comes out of the generator with a 0.34 um body,
  which Magic's full DRC flags as P+poly.1a. XRS and XRG in the driver are
  therefore 0.52 um long, 1.1 % more resistance.
- ext2spice gives a subcell's junction areas to its first instance only and the
  whole node's area to every later one, which merging then multiplies by the
  finger count (XM2 of the driver read as = 179.67 at m = 96). The extraction
  flattens each cell first.
- ext2spice merges transistors only, so the extraction writes identical
  resistor and capacitor units on the same nodes once, with m.
- The extraction adds about 0.095 fF/um2 between the plates of every MIM, the
  metal 3 to metal 4 overlap inside the capacitor, about 4.7 % more capacitance.
  It looks counted twice, but signoff's check that the netlist keeps at least
  half of Magic's capacitance refuses a netlist without it, so it stays in. It
  raised the linearizer gate's time constant from 47.6 to 50.6 ns at ss_hot
  (bias bench), and CP went from 20 to 18 units and MP's bias resistor from
  350 to 300 ohm, which gives 42.3 ns.
- Magic writes the whole LIN diffusion as MP's junction area. MP's source,
  drain and body are all on LIN, so that area carries no bias.
- In the first bias layout the VGM1 and VGD1 buses ran side by side, with
  10.8 fF between them and 25.7 fF between the two mirror legs, and the PA's
  isolation in power-down was 4.4 dB worse. The buses are now separated by the
  supply and PD lines (1.9 and 4.5 fF).
- The first bias layout failed the latch-up rules LU.2 and LU.3, and tap
  strips between the rows cleared them.

The main-mirror fault (one finger of its 24 left out of the drawing) is caught
by LVS on pa_bias ("W=96 in the schematic and W=92 in the layout").

Corner crossings
----------------

``make crossings`` runs the sparam, bias, quiescent and ramp benches at the six
crossings that CI does not run, with the extracted core and 24 main-mirror
fingers (runs of ``signoff sim corners/crossings.toml BENCH`` on the circuits
and layout of commit 27f0d93, which are unchanged since). VDD and VDDPA move
together, high (1.98 and 3.6 V) or low (1.62 and 3.0 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - K min
     - Slowest bias node
     - Quiescent power
     - P1dB
     - PAE
     - Peak Vds
     - imd3_est_dbc
   * - ff, 85 C, high supplies
     - 26.5 dB
     - 178
     - 29.9 ns
     - 91.3 mW
     - 13.3 dBm (missed)
     - 18.0 %
     - 1.42 V
     - -30.4 dBc
   * - ff, 85 C, low supplies
     - 22.6 dB
     - 272
     - 30.2 ns
     - 57.7 mW
     - 11.6 dBm (missed)
     - 18.0 %
     - 1.19 V
     - -31.0 dBc
   * - ss, 85 C, high supplies
     - 28.0 dB
     - 125
     - 41.8 ns
     - 80.0 mW
     - 17.2 dBm
     - 34.9 %
     - 1.58 V
     - -30.7 dBc
   * - ss, -40 C, high supplies
     - 30.2 dB
     - 120
     - 36.0 ns
     - 73.5 mW
     - 17.8 dBm
     - 39.5 %
     - 1.72 V
     - -31.1 dBc
   * - ff, -40 C, high supplies, high passives
     - 33.0 dB
     - 107
     - 35.7 ns
     - 90.7 mW
     - 15.9 dBm
     - 28.5 %
     - 1.44 V
     - -28.8 dBc
   * - ss, 85 C, low supplies, low passives
     - 25.3 dB
     - 87
     - 30.7 ns
     - 55.7 mW
     - 13.8 dBm (missed)
     - 26.3 %
     - 1.20 V
     - -30.4 dBc

B1 stays positive, no junction comes within 0.12 V of forward bias, and each CS
gate's mean moves at most 0.31 mV at every crossing. Three crossings miss the
14 dBm of output P1dB. At each of them the stack keeps at least 0.19 V of Vds at
P1dB, so the knee is not the cause. At 85 C with ff transistors the CS device's
transfer is nearly straight at 12 mA, and its current clips on the negative
half-cycle long before the stack's voltage runs out (22 mA of peak current is
needed at 11.6 dBm into the stack's load). The expansion that a deeper class-AB
point gives at tt is missing there.

We tried the main mirror at 24, 20 and 18 fingers (single ramps at each of the
three crossings and at tt):

.. list-table::
   :header-rows: 1

   * - Fingers
     - ff, 85 C, high
     - ff, 85 C, low
     - ss, 85 C, low passives
     - imd3_est_dbc at tt
   * - 24
     - 13.3 dBm
     - 11.6 dBm
     - 13.8 dBm
     - -30.9 dBc
   * - 20
     - 14.0 dBm
     - 12.3 dBm
     - 14.1 dBm
     - -30.6 dBc
   * - 18
     - 14.8 dBm
     - 12.7 dBm
     - 14.4 dBm
     - -29.8 dBc

No ratio mends the low-supply ff crossing, and the ratios that help the others
push imd3_est_dbc at tt past the -30 dBc that the imd3 row holds, so 24 fingers
stay and the three crossings stand in the pending list with their best figures.
The mend needs a main-stage bias that follows the CS device's transfer over
temperature instead of a fixed current, which the plan's bias (no amplifier,
current from IREF alone) cannot give. It belongs with the envelope-aware
main-stage bias planned for later, and needs its own review.

Corner crossings with the envelope bias
---------------------------------------

The crossings were run again on the final design (``make crossings``, that is
``signoff sim corners/crossings.toml BENCH`` for sparam, bias, quiescent and
ramp, extracted driver, linearizer and bias, commit 16cf335 with the p-well
diodes' series resistance zeroed in every bench; the ramps on 10 ps Gear steps,
five at once beside other runs, 6 to 9.5 minutes each). ff at 85 C with low
supplies is no longer a crossing, because it is the locked ff_hot corner.
Every row is met at every crossing:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain
     - K min
     - Slowest bias node
     - envelope_tau_ns
     - Quiescent power
     - Output P1dB
     - AM-PM
     - Peak Vds
     - imd3_est_dbc
   * - ff, 85 C, high supplies
     - 26.9 dB
     - 145
     - 29.9 ns
     - 6.2 ns
     - 90.6 mW
     - 16.31 dBm
     - 0.79 deg
     - 1.53 V
     - -32.3 dBc
   * - ss, 85 C, high supplies
     - 28.3 dB
     - 90
     - 41.9 ns
     - 7.7 ns
     - 78.0 mW
     - 17.50 dBm
     - 0.19 deg
     - 1.60 V
     - -30.7 dBc
   * - ss, -40 C, high supplies
     - 30.5 dB
     - 93
     - 36.0 ns
     - 7.0 ns
     - 75.4 mW
     - 17.80 dBm
     - 0.40 deg
     - 1.70 V
     - -30.9 dBc
   * - ff, -40 C, high supplies, high passives
     - 33.3 dB
     - 91
     - 35.7 ns
     - 6.7 ns
     - 88.3 mW
     - 15.83 dBm
     - 0.09 deg
     - 1.42 V
     - -28.6 dBc
   * - ss, 85 C, low supplies, low passives
     - 25.7 dB
     - 61
     - 30.8 ns
     - 6.5 ns
     - 56.3 mW
     - 16.70 dBm
     - 1.20 deg
     - 1.50 V
     - -29.1 dBc

B1 stayed positive at every crossing. The two crossings that missed output
P1dB with the fixed bias, ff at 85 C with high supplies (13.3 dBm then) and ss
at 85 C with low supplies and low passives (13.8 dBm), now give 16.31 and
16.70 dBm, so neither stands in the pending list any more. An earlier attempt
on this design, before the diodes' resistance was zeroed, had four of the five
ramps pass the bench's 45-minute limit on a loaded machine.

Slow quiescent bench on the extracted core
------------------------------------------

With the three cells extracted, the quiescent bench (no input, Gear, steps of up
to 1 ns over 1 us) ran for more than 17 minutes of CPU at tt and had not ended.
A 100 ns piece of it took 9180 accepted and 5248 rejected steps, and RFOUT
carried 30 mV of ringing with no input. The same netlist on 10 ps steps shows
no signal above 0.1 nV, so the ringing was the integrator's, not the PA's. The
bench now runs 300 ns on 20 ps steps and averages the last 100 ns, which takes
seconds and gives 64.8 mW at tt.

Complex-envelope model
----------------------

The model (``model/pa_envelope.sv``) takes the input envelope as in-phase and
quadrature reals, looks up the load amplitude and the phase shift against the
input amplitude, and interpolates linearly between rows. Below the first row
it keeps the first row's gain and phase. Above the last row it holds the last
row and asserts ``beyond``, and the bench's runner stops on that, so no figure
rests on an extrapolation. The table is read at start-up from the file named
by ``+table=``. It starts with a line ``rows N`` and must hold exactly N rows of
three numbers in rising input amplitude. Fewer rows stop the run as a truncated
table, and a short row, a word, a NaN or a falling amplitude stop it as a
garbled one. One compiled image serves every corner.

The model bench (``benches/model.tcl``) does this at each corner:

1. It runs its own ramp on the transistors, the ramp bench's drive and
   measurement, and writes the table from it, one row per 0.05 dB of drive
   (from -21 dBm to 4 dB past the 1 dB point, 292 rows at tt; see "Where the
   ramp ends").
2. It runs a constant drive 3 dB below that ramp's input P1dB for 400 ns, more
   than nine of the slowest bias node's time constants (bias_tau, 42.3 ns at
   worst), and takes gain and phase over the
   last 20 whole cycles. It also prints how far both moved over the last
   100 ns (cw_drift_db and cw_drift_deg).
3. It runs the model in Icarus at the same input and prints the absolute gain
   and phase differences, the phase wrapped to +-180 deg first.
4. It sets two tones 4 MHz apart on the model, each 6 dB below the output P1dB
   by 40 steps of bisection on the tone drive, and extracts the tones and
   third-order products from 256 envelope samples over two beat periods.
   imd3_dbc is printed at every corner and the imd3 row holds it at tt.

The two-tone IMD3 on the model reads the same as imd3_est_dbc computed from the
same table in Tcl, to 1e-10 dB, because both are the same memoryless
arithmetic. It differs from the ramp bench's estimate only through the model
bench's own ramp.

At tt (``signoff sim signoff/pa.toml model --corner tt``, extracted core) the
constant drive at -12.77 dBm gives 20.883 dB and -106.653 deg, and the model
20.888 dB and -106.611 deg. The errors are 0.005 dB and 0.041 deg against the
0.5 dB and 1.5 deg allowed. The constant-drive run moved 0.001 dB and 0.009
deg over its last 100 ns. The two tones give -30.96 dBc, 0.96 dB inside the
imd3 row. The whole CI run of commit 51adf75 gives the same figures at tt, and
at the other corners gain errors of at most 0.016 dB and phase errors of at
most 0.057 deg (ss_cold). Its constant-drive runs moved at most 0.003 dB and
0.019 deg over their last 100 ns.

Time step of the model bench
----------------------------

The ramp bench's Gear steps of 5 ps cost 11 to 13 minutes of one core at tt on
a quiet machine, and 10 to 22 minutes in whole CI runs, depending on the load. The model bench
repeats that ramp at every corner, which would have added about 90 minutes of
CPU to CI. Trapezoidal steps of 10 ps run four times faster, so we tried them
on the ramp bench first (``signoff sim signoff/pa.toml ramp --corner tt``, one
run each, extracted core):

.. list-table::
   :header-rows: 1

   * - Method and step
     - Wall time
     - P1dB
     - AM-PM
     - PAE
     - imd3_est_dbc
   * - Gear 5 ps (the ramp bench)
     - 11.4 min
     - 16.401 dBm
     - 0.968 deg
     - 35.50 %
     - -30.82 dBc
   * - trapezoidal 5 ps
     - 11.7 min
     - 16.384 dBm
     - 0.838 deg
     - 35.44 %
     - -30.97 dBc
   * - trapezoidal 10 ps
     - 5.2 min
     - 16.395 dBm
     - 0.987 deg
     - 35.47 %
     - -30.96 dBc

Against its own half step, the 10 ps trapezoidal ramp moves P1dB by 0.011 dB
but AM-PM by 0.149 deg, past the 0.1 deg that the plan allows, so the ramp
bench and the linearizer comparison keep Gear at 5 ps. The AM-PM spread of
these runs, 0.84 to 0.99 deg at 5 ps and below, is about what the simulator's
cycle-to-cycle phase noise leaves after the 21-cycle mean (see "Time step and
simulator noise"), so the AM-PM figure is good to about 0.1 deg whatever the
method.

The model bench prints no AM-PM. Its figures, checked the same way on the
model bench at tt, move far less than their limits:

.. list-table::
   :header-rows: 1

   * - Method and step
     - Wall time
     - gain_error_db
     - phase_error_deg
     - imd3_dbc
     - P1dB of its ramp
   * - trapezoidal 5 ps
     - 14.9 min
     - 0.0171
     - 0.0290
     - -30.973
     - 16.385 dBm
   * - trapezoidal 10 ps
     - 6.7 min
     - 0.0048
     - 0.0413
     - -30.961
     - 16.396 dBm

The model bench therefore runs its ramp and its constant drive on trapezoidal
steps of 10 ps (both runs of five at once on 8 cores, so the wall times are
longer than a quiet machine's).

Model fault
-----------

The imd3 row keeps 0.96 dB of margin at tt, and the plan asked for a slip that
fails it without weakening the design. AM-PM moves IMD3 little, so the slip
was chosen among main-mirror finger counts, which move the main stage's
class-AB point. Each was applied to the schematic and the layout alike, so that
LVS still matches, and run on the model bench at tt. Those first runs stopped
at the upper bound of the tone bisection, which lay a rounding error past the
table's last row (the bound now stays a part in a million inside it), so their
imd3_dbc was computed afterwards from each run's own table with the same
procedures. Currents are the design's 12 mA scaled by the finger ratio.

.. list-table::
   :header-rows: 1

   * - Main mirror fingers
     - Main stage current
     - Output P1dB
     - imd3_dbc
   * - 24 (the design)
     - 12 mA
     - 16.40 dBm
     - -30.96 dBc
   * - 18
     - about 9 mA
     - 17.04 dBm
     - -29.64 dBc
   * - 16
     - about 8 mA
     - 17.27 dBm
     - -28.88 dBc

Both fail the row, 16 fingers by 1.1 dB, which is well clear of the run-to-run
spread, so ``tests/faults/low_main_current.patch`` plants 16. In the whole CI
run of commit 51adf75 the fault reads -28.84 dBc and fails imd3, as it
should. The lower
current raises output P1dB, so the ramp rows would not catch this slip. The
model's agreement holds with it in place (0.001 dB and 0.051 deg), which shows
that the row fails on the circuit's IMD3, not on a model error.

Model against a transistor two-tone
-----------------------------------

The model's tables come from a slow ramp, so the model has no memory, and a
bias that follows the envelope more slowly than a 4 MHz two-tone would leave
its IMD3 wrong. The twotone bench holds it against the transistors at tt. It
runs its own ramp (trapezoidal, 10 ps) for P1dB and the tables, finds on the
model the tone drive that puts each output tone 6 dB below the output P1dB, and
runs two tones at 834.5 and 838.5 MHz on the transistors at that drive and at
0.25 dB below and above it. The three runs are one-thread ngspice processes
side by side, each 1.2 us on trapezoidal steps of at most 10 ps, written on a
50 ps grid. A least-squares fit over the last 1 us reads the tones and the
third-order products, and a parabola through the three runs gives the
transistors' IMD3 at the model's tone power. IMD3 is the worse product against
the tone beside it, as on the model.

The output carries a second harmonic about 10 dB below the tones at this drive.
In a scratch copy of the bench's two-tone deck at 10.21 dBm a tone (tt,
extracted driver, linearizer and bias), a fit of the tones and their products
near the carrier alone left 25 % of the waveform's rms unexplained and read the
lower product 0.06 dB high. The fit therefore takes every mixing product up to
the ninth order from DC to the fourth harmonic zone, 42 tones and an offset. It
then leaves 1.4 to 1.5 % unexplained, and the bench refuses a run that leaves
more than 3 %. Fits over the two halves of the window show whether the bias has
settled, and the bench refuses a run whose tones move more than 0.02 dB or whose
IMD3 moves more than 0.25 dB between them. It also holds the source's tones to the
drive asked for within 1e-3. Linear interpolation onto the output grid reads
them 2e-4 low from 10 ps steps, as it reads the load's.

We checked the 10 ps step once against 5 ps with the whole bench at tt
(``signoff sim signoff/pa.toml twotone --corner tt --samples 0``, and the same
with ``--at step_max=5p``, which halves the step of the ramp and of the
two-tones alike; extracted driver, linearizer and bias):

.. list-table::
   :header-rows: 1

   * - Figure
     - 10 ps
     - 5 ps
   * - P1dB of its ramp
     - 16.396 dBm
     - 16.385 dBm
   * - Tone power and IMD3, 0.25 dB below
     - 10.203 dBm, -32.01 dBc
     - 10.193 dBm, -32.05 dBc
   * - Tone power and IMD3, at the model's drive
     - 10.399 dBm, -30.86 dBc
     - 10.390 dBm, -30.95 dBc
   * - Tone power and IMD3, 0.25 dB above
     - 10.588 dBm, -29.78 dBc
     - 10.581 dBm, -29.92 dBc
   * - imd3_transistor_dbc
     - -30.885
     - -30.977
   * - imd3_model_dbc
     - -30.961
     - -30.973
   * - imd3_difference_db
     - 0.077
     - 0.005
   * - Largest move between the fit's halves, tones and IMD3
     - 0.0006 dB, 0.042 dB
     - 0.0007 dB, 0.040 dB
   * - Wall time and CPU time of the bench
     - 8.6 and 8.9 min, 12.5 and 12.2 min (two runs)
     - 25.2 min, 32.2 min

The 10 ps step reads the transistors' IMD3 0.09 dB high and the model's 0.01
dB high, so the difference moves 0.07 dB against the 1 dB that the twotone row
allows. The bench keeps 10 ps. The three transistor runs took 2 to 2.5 minutes
of one core each at 10 ps and 5.5 at 5 ps, and the ramp 6 and 19 minutes. Both
runs of the bench shared the machine with other work, at a load average of 10
to 15 on 8 cores, so a quiet machine is faster.

The two products of the transistors differ by 0.01 to 0.11 dB in these runs,
and the worse side changes between runs and steps. The model's two products are equal to rounding,
as a memoryless model's are, so the model cannot show that asymmetry. It stays
well inside the row.

The bench and the model bench share their runs (``benches/envelope_runs.tcl``).
The model bench at tt gives the same figures to the last digit before and after
the move (``signoff sim signoff/pa.toml model --corner tt --samples 0``, imd3_dbc
-30.961 dBc).

Gain peak below the carrier
---------------------------

The datasheet's S21 curves (sparam bench of the whole CI run of commit
51adf75) show the small-signal gain peaking near 560 MHz, 34.4 dB at tt and
39.0 dB at ff_cold, against 27.2 and 32.2 dB at 836.5 MHz. The carrier sits on
the upper skirt, with about 0.03 dB/MHz of slope. Every row holds, K stays
above 98 and B1 positive over the whole sweep, and the gain_ceiling row keeps
the in-band gain under 35 dB. We did not trace which resonance sets the peak,
and we did not retune the matches, because every row would have to be run
again at every corner. It is listed under the datasheet's limits of use.

Power-down current
------------------

The function bench prints the mean supply currents from 200 to 290 ns, late in
its power-down. The whole CI run of commit 51adf75 reads 382 to 500 uA from VDD
and 242 to 939 uA from VDDPA over the corners, against the plan's 150 uA
budget. A scratch run with PD held high for 2.3 us inside the function bench
passed signoff's 30-minute limit without finishing. A second scratch run, the
quiescent bench changed to power up with PD high, no input, trapezoidal steps
of 20 ps for 2 us (``signoff sim signoff/pa.toml quiescent --corner CORNER
--samples 0`` in a copy), took about a minute a corner. Its currents are the
same from 200 ns to 2 us: 426 uA from VDD and 184 uA from VDDPA at tt, 379 and
965 uA at ss_hot, 374 and 729 uA at ss_cold, and 496 and 858 uA at ff_cold. So
the function bench's figures are close to settled.

At ss_hot in power-down the main CS device's gate sits at 9 uV and it carries
5 nA, while XM2 to XM4, whose gates stay on the ladder taps (1.50, 2.22 and
2.95 V), carry 0.32, 0.57 and 0.77 mA at their drains, and the stack nodes sit
at 0.95, 1.62 and 2.33 V. Each p-well to deep n-well diode, probed with a
series source, carries only picoamperes, and no gate, resistor or capacitor on
those nodes carries more, yet taking the four p-well diodes out of the
schematic removes the stack current. A stand-alone deck of the four devices
and four diodes with the same gate voltages reproduces 0.3 to 0.4 mA, and
adding sources at XM2's terminals stops its operating point from converging.
We did not find where the current leaves the stack, and it may be an artefact
of the floating stack nodes in the simulator. It stays an open point against
the plan's budget, and the datasheet quotes the simulated figures as such. The
VDD part, about 0.4 mA, was not broken down.

Where the ramp ends
-------------------

The ramp ended at a fixed -6 dBm available, 4 dB past the highest input P1dB
of the first four corners. ff_hot's input P1dB is -9.81 dBm today, with 11.61
dBm out, and needs to reach about -7 dBm for 14 dBm out once its main bias
follows the envelope. A fixed end would then have to move to about -3 dBm, and
every ramp at every corner would grow by a fifth. Each ramp now ends 4 dB past
its own corner's 1 dB point instead. The rate, start,
hold and time step are unchanged, and the linearizer and model benches include
the same drive file, so their ramps end the same way.

ngspice runs the ramp in segments. The ``.control`` block of
``benches/ramp_drive.spice`` pauses the transient every 21 carrier cycles
(0.1 dB of drive), takes the gain of the fundamental over those cycles against
its gain over the first dB after the hold, and once it has fallen 1 dB lets the
run go on for 4 dB more of drive. A hard end at 0 dBm available stops a ramp
whose gain never falls, and the post scripts still refuse such a run. The raw
file holds the whole run up to the stop, and ``read_ramp`` now refuses a ramp
that ends less than 3 dB past input P1dB, which the model bench's two tones and
imd3_est_dbc need.

Three things in ngspice-45 had to be got right, all found on a scratch deck
that drives a tanh amplifier from the same source:

- A pause set with ``stop when time > t`` puts a breakpoint into the transient,
  which cuts the step there. From the first such pause on, the samples differed
  from an uninterrupted run, by up to 2 mV in 5 V by the end. A pause set with
  ``stop after N``, a count of output points, sets no breakpoint.
- With ``.option interp`` a spent ``stop after`` fires again on every internal
  step until the next output point, and each of those pauses wrote a false
  sample at the pause (129 of them). The loop deletes each stop before it sets
  the next, and the run is then the uninterrupted one sample for sample.
- A vector made during the run lands in the transient's plot and is written
  into the raw file, so the loop makes all of its vectors before the run.

A first version of the stop compared the whole power at RFOUT, and in
``signoff sim signoff/pa.toml ramp --corner tt,ff_hot --samples 0`` it saw the
1 dB fall 0.53 dB late at tt and 0.86 dB late at ff_hot, because the harmonics
raise the whole power by about 0.2 dB near P1dB at tt. The stop now takes the
fundamental, as the post scripts do.

We checked it against the fixed end at tt with ``signoff sim signoff/pa.toml
ramp --corner tt --samples 0`` before and after the change, on the same build of
the extracted core. The new run's raw file matches the old one sample for
sample up to the old end, where only the old run's last sample, at its stop
time off the output grid, differs. Every figure up to P1dB is therefore the
same to the last digit:

.. list-table::
   :header-rows: 1

   * - Figure
     - End at -6 dBm
     - End 4 dB past the 1 dB fall
   * - p1db_dbm
     - 16.393 dBm
     - 16.393 dBm
   * - p1db_in_dbm
     - -9.7791 dBm
     - -9.7791 dBm
   * - ampm_deg
     - 0.947 deg
     - 0.947 deg
   * - pae_pct
     - 35.441 %
     - 35.441 %
   * - imd3_est_dbc
     - -30.885 dBc
     - -30.885 dBc
   * - end_dbm (last whole cycle)
     - -6.005 dBm
     - -5.661 dBm
   * - mp_vsg_peak_v, over the whole ramp
     - 1.292 V
     - 1.298 V
   * - driver_backoff_db, a lower bound from the ramp's end
     - 3.80 dB
     - 4.15 dB

The ramp bench ends here at tt and at the corners we ran it at (``signoff sim
signoff/pa.toml ramp --corner ff_hot,ss_hot --samples 0`` and ``--corner
ff_cold``, extracted core). The end is the drive at the pause, and end_dbm,
the last whole cycle, lies within 0.01 dB of it:

.. list-table::
   :header-rows: 1

   * - Corner
     - Input P1dB
     - 1 dB fall seen by the stop
     - End of the ramp
     - Past input P1dB
     - Simulated
   * - tt
     - -9.78 dBm
     - -9.66 dBm
     - -5.66 dBm
     - 4.12 dB
     - 3.94 us
   * - ss_hot
     - -10.50 dBm
     - -10.36 dBm
     - -6.36 dBm
     - 4.13 dB
     - 3.76 us
   * - ff_hot
     - -9.81 dBm
     - -9.66 dBm
     - -5.66 dBm
     - 4.15 dB
     - 3.94 us
   * - ff_cold
     - -15.52 dBm
     - -15.38 dBm
     - -11.38 dBm
     - 4.14 dB
     - 2.51 us

The fixed end ran 3.85 us at every corner. ss_cold was not run; from its input
P1dB in the whole CI run of commit 51adf75 (-11.13 dBm) its ramp will end near
-7.0 dBm after 3.6 us. ff_hot's P1dB row still fails (11.61 dBm) until its main
bias is redesigned. The figures taken over the whole ramp (mp_vsg_peak_v, the
linearizer's n-well in junction_fwd_v) and driver_backoff_db, where the driver
does not compress, now depend on where each corner's ramp ends, and the ramp
bench says so where it prints them.

The pauses cost nothing that we could measure. A copy of the tt deck and its
``.spiceinit``, cut to 800 ns, took the same 201784 time points and 2075975
iterations with 31 pauses as without, wrote the same raw file, and used 177 s
of CPU against 194 s, the two run side by side. Other work kept the machine's
load average between 8 and 16 on 8 cores through these runs, so single CPU
times spread by about 10 %. The fixed-end and new ramps at tt, run side by
side, took 895 and 973 s of ngspice CPU for 3.85 and 3.94 us of simulated time,
and the first fixed-end run took 847 s. At tt the ramp therefore costs about
what it did. At ff_cold it took 435 s for 2.51 us, beside ss_hot's 826 s and
ff_hot's 836 s for 3.76 and 3.94 us.

The cost follows the simulated length, so we estimate the saving from that.
Over the five corners the ramps now simulate about 17.8 us against 19.3 us with
the end at -6 dBm, 8 % less, with ff_hot's ramp reaching 4 dB past its P1dB.
Once ff_hot's input P1dB moves to about -7 dBm its ramp will run about 4.6 us
and the five about 18.4 us, against 24.3 us for the fixed end at -2 dBm that it
would then need, 24 % less. The same holds for the model bench's ramps.

The model and linearizer benches were run at tt alone (``signoff sim
signoff/pa.toml model --corner tt --samples 0`` and the same for linearizer,
extracted core). The model bench's ramp, on its 10 ps trapezoidal steps, ends at
-5.66 dBm with 292 table rows. We did not run it with the fixed end on this
build, but its figures match the fixed-end run in "Time step of the model
bench": gain and phase errors of 0.0048 dB and 0.0413 deg, imd3_dbc -30.961
dBc, and P1dB 16.395 against 16.396 dBm. In the linearizer bench the PA's ramp ends
at -5.66 dBm and pa_nolin's at -6.36 dBm, each at its own compression, and
ampm_ratio reads 0.344 (0.947 deg with the linearizer, 0.326 deg without).

Envelope-following main bias
----------------------------

At ff and 85 C with low supplies the fixed main bias gave an output P1dB of
11.63 dBm (``signoff sim signoff/pa.toml ramp --corner ff_hot``, extracted
core, before any change here). The main CS device is nearly linear at 12 mA
there, so its mean current does not grow with the drive as it does at tt, and
its current clips on the negative half-cycle before the stack reaches its knee.
pa_envbias now raises the main CS gate's bias with the RF envelope, so the
device's current grows with the drive while its quiescent point stays where it
was.

The detector (Xdetector, 42 fingers of 2 um at 0.15 um, under a cascode)
senses the driver drain through a 0.66 pF coupling capacitor. That is upstream
of the main gate, so the boost does not move what the detector sees, and the
path has no loop through the main gate. The detector's gate mean is held at a
threshold voltage that a reference device (Xreference) and an offset resistor
(XRoffset) make from IDET, a 20 uA leg of the bias mirror that power-down turns
off. Its mean current rises as the drive's peaks pass the threshold. A PMOS
mirror of 1 to 14 copies that rise onto BIAS, the main gate's bias node under
the damping resistor, which sees the 254 ohm isolation resistor in series with
the replica.

Each size came from a constant-drive deck of our own (400 ns at each drive on
10 ps trapezoidal steps, gain and gate mean over the last 40 cycles), run with
``signoff sim`` on the schematic so that the kit's settings apply, and from the
bias bench. These things went wrong on the way.

- A threshold that tracked the main replica's Vgs (the reference at the main
  stage's current density, 0.32 V of offset) boosted tt as much as ff_hot. The
  gate rose 40 mV at tt at -10 dBm input and 49 mV at ff_hot at -8 dBm, and a
  ramp of that design at tt (5 ps Gear, schematic) read imd3_est_dbc
  -29.98 dBc against -30.66 dBc for the same netlist without the detector. The
  reference now runs at 40 uA/um, in strong inversion, where its Vgs rises
  against the threshold voltage as the temperature rises, and the offset takes
  0.67 V of it. The detector's gate then sits at 0.31 V at tt, 0.32 V at
  ff_hot, 0.36 V at ss_cold and 0.37 V at ff_cold (operating points on the
  schematic), just under threshold at ff and 85 C and well under it at -40 C.
  With a 0.6 V offset the same drives raised the gate 23 mV at tt and 45 mV at
  ff_hot, and a twotone run at tt read -30.05 dBc on the transistors against
  -30.56 dBc on the model. With 0.67 V and the cascode below they raise it
  13 mV at tt and 42 mV at ff_hot.
- The detector idles near threshold at ff and 85 C. Its idle current, mirrored,
  raised the quiescent main gate by 3 to 9 mV there and the small-signal gain by
  up to 0.6 dB. A copy of the detector without RF (Xidle) now returns its idle
  current to the mirror node, so the mirror carries only what the drive adds.
  The quiescent main gate at ff_hot is then within 0.5 mV of the same PA
  without the detector.
- With the mirror carrying nothing at idle, a rise of the detector's current
  first had to slew the mirror node from off, and the envelope path took
  13.7 ns at ss_hot. A 4 uA standing current from IREF (Xkeep, enabled by IDET)
  keeps the mirror diode conducting, and an equal copy of its image (Xreturn) is
  drawn back off BIAS. A detector of 42 fingers still took 10.6 ns at ss_hot,
  because its drains loaded the mirror node, and the cascode (Xcascode, gated
  by IDET) takes them off it. The path then takes 7.9 ns at ss_hot.
- The first entry point was VGM1, the replica's own node, behind a 1 kohm
  isolation resistor. The step took 15 to 20 ns at tt. A stiffer replica and a
  smaller resistor helped (eight replica fingers and 254 ohm gave 9.8 ns at tt
  and 11.7 ns at ss_hot), but a mirror large enough to move VGM1 was itself
  slow. BIAS has about four times the transfer resistance of VGM1, so the
  mirror shrank from 48 outputs to 14. The main replica has twelve fingers (its
  mirror leg 72 fingers, 720 uA), which lowers the resistance that BIAS sees.
- A 166 ohm isolation resistor was faster but let 6.2 to 6.5 % of the gate's
  carrier reach the replica at ff_hot, against the 5 % that the replica_ripple
  row holds. With 254 ohm and 14.4 pF ramps of the earlier detector read 2.95 %
  at tt and 4.24 % at ff_hot.
- A short-channel PMOS mirror (l = 0.15 um) was faster, but its leakage at 85 C
  raised the quiescent main gate by 10 mV. The mirror uses l = 0.35 um.
- A 4 pF bypass under the damping resistor, in place of 6 pF, cut the envelope
  path to 9.2 ns at ss_hot but raised the gain at ff_cold to 35.2 dB, past the
  gain ceiling. The bypass stays at 6 pF.

The envelope path's time constant is the bias bench's envelope_tau_ns, the
time from a 5 uA step of current drawn from the mirror node to 63 % of the main
gate's move. 5 uA is about two thirds of the detector's mean current at P1dB at
ff_hot.

Ramps at tt with and without the boost, one ``signoff sim`` run each. The first
detector (0.6 V offset, 24 fingers, no cascode, a mirror of 11) was measured on
5 ps Gear steps on the schematic, with the p-well diodes' series resistance in
place. The final detector was measured at commit 16cf335 (10 ps Gear steps,
that resistance zeroed, extracted driver, linearizer and bias); "without" is the
same netlist with the pa_envbias instance taken out of a scratch copy of pa.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Without the boost (first)
     - First detector
     - Without the boost (final)
     - Final detector
   * - Output P1dB
     - 16.39 dBm
     - 17.30 dBm
     - 16.377 dBm
     - 16.870 dBm
   * - PAE at P1dB
     - 35.3 %
     - 38.8 %
     - 35.10 %
     - 37.08 %
   * - imd3_est_dbc
     - -30.66 dBc
     - -30.38 dBc
     - -31.045 dBc
     - -30.789 dBc
   * - Main gate's rise to P1dB
     - -0.4 mV
     - 22.7 mV
     - -0.2 mV
     - 9.2 mV (5 ps run)

The final detector costs 0.26 dB of imd3_est_dbc at tt, inside the 0.3 dB that
the plan allows, and gains 2.0 points of PAE. At ff_hot its ramp (5 ps Gear,
extracted, commit 16cf335's benches before the step change) gives 14.165 dBm of
output P1dB with the main gate rising 34.3 mV: 0.17 dB above the limit.

A larger boost mirror was tried for more margin at ff_hot: 20 outputs in place
of 14, with the standing current's return scaled to match (scratch copy of
pa_envbias, 10 ps Gear, extracted, one ``signoff sim`` ramp each). It raised
output P1dB at ff_hot to 15.439 dBm (the gate rising 82.5 mV) and kept
envelope_tau_ns at 8.27 ns at ss_hot, but at tt the gate rose 15.9 mV and
imd3_est_dbc read -30.542 dBc, 0.50 dB worse than without the boost, past the
plan's 0.3 dB. The mirror stays at 14, the largest tried that keeps tt within
the plan; sizes between 14 and 20 were not run. The thin margin at ff_hot is
listed in the datasheet's limits of use.

Power-down
----------

PD now turns off every branch that power-down does not need, and the pd bench
measures what is left once every node has settled. The figures below come from
``signoff sim signoff/pa.toml pd --corner CORNER --samples 0`` at commit
f3b0f1c, with the drawn bias extracted, unless a line says otherwise.

What each switch does:

- We switch the transfer leg and the MP replica's sink at their gates. A pass
  NMOS from IREF, gated by the VDD-domain enable (PD inverted), feeds each
  gate, and a clamp pulls it to VSS when PD is high. Release PMOS pull the PMOS
  mirror's gate and VLIN to VDD, so every mirror leg (main, driver, IDET) and
  the MP replica are off. The reference diode stays on IREF. A first cut put
  the switches in the two legs' drains instead. The sink's switch dropped
  about 15 mV (77 ohm at 200 uA), moved VLIN 0.3 mV and, with its capacitance
  on VLIN, moved S11 from -10.008 to -9.989 dB at tt (sparam, extracted). VLIN
  reaches the driver gate through MP's 300 ohm, so its capacitance is part of
  the input match.
- The main ladder is opened in each of its four resistors by thick-oxide
  switches on VDDPA: an NMOS of 40 um at the foot (its gate at the VDDPA
  enable, 2.5 V above its source), and PMOS of 160, 100 and 100 um at VGM3, at
  VGM4 and at the head (their gates at the VDDPA power-down). A scratch
  operating point at tt, with each switch at its tap's voltage, gives 71, 66,
  69 and 67 ohm. We trimmed the resistors at tt for these and for the hold
  ladder's load, so that the quiescent bench at tt reads 0.8226, 0.8239, 0.8239
  and 0.8236 V across the four stacked devices against 0.8224, 0.8238, 0.8242
  and 0.8236 V before (extracted). The foot diode is not switched.
- The driver ladder is cut at both ends, by a thin-oxide PMOS at its head
  (82 ohm, its head resistor shortened to match) and an NMOS under its base
  device (38 ohm). A divider of 2 x 500 kohm then holds VGDC at half of VDD.
  Cut at its head alone, VGDC would drain to the base and the cascode take all
  of VDD, 1.98 V at ff_cold; cut at its foot alone, VGDC would sit at VDD and
  the CS device take it.
- A hold ladder of 4 x 250 kohm res_high_po from VDDPA sets VGM4, VGM3 and VGM2
  at three quarters, a half and a quarter of VDDPA. With XM1 off, each stack
  node settles just below the gate above it, so each device takes about a
  quarter of VDDPA. The ladder stays connected in active mode, 3.3 uA at 3.3 V.

The level shifter: a VDD-domain inverter makes the enable. A thick-oxide NMOS
gated by it pulls the shifter node down against a thick-oxide PMOS pull-up of
0.42 by 4 um whose gate sits at VSS, and two thick-oxide inverters make the
VDDPA-domain enable and power-down from it. When VDD is absent the enable is
low, the pull-up holds the shifter node at VDDPA, and the main ladder's switches
open whatever PD says. The pull-up draws 8 uA from VDDPA when the PA is on and
nothing but leakage in power-down. With a first pull-up 20 um long (1.6 uA)
the node was still at 0.96 V 4 ns after the supplies had risen, in a scratch
run at tt, and the main ladder was still on, so we shortened it.

The pd bench powers up from zero with PD high, no RF and 50 ohm at both ports,
and runs a second PA with VDD at 0, VDDPA at 3.6 V and PD low in the same
transient. It sets the p-well diodes' series resistance to zero (see above).
With it, trapezoidal steps lock into a 4 to 16 ps cycle, so that a microsecond
costs about five minutes, and Gear's steps collapse. Without it the run takes
its own steps, up to 1 ms, and 4 s of simulated time costs 4 to 8 s a corner.
The stack nodes are held only by leakage, 0.3 pA at ss_cold, so they settle in
about a second there. The figures are means over the last 0.4 s, and the
largest move of any Vds from 2 s to 4 s is 1.4 mV (ff_cold, on the VDD-absent
PA, whose CS gate is held only by its replica). IREF's own current is all that
enters the IREF pin (50 uA and the source's 1 Mohm share), which the bench
measures and takes from VDD's current.

VDDPA's current is printed beside its branches: the stack as it leaves through
XM1 and its junctions to VSS, and the bias's share, which is VDDPA's current
less the output feed's, because the extracted bias's devices have no names to
probe. A difference of more than 10 % and more than 1 nA stops the deck with an
error and no power-down figures. The 1 nA floor is the solver's own tolerance
(1 pA a node, and about 50 pA in the feed inductor's current at millisecond
steps). Without it the planted fault below, where VDDPA carries 0.13 nA,
crashed the bench instead of failing its row. The worst difference at any
corner is 0.007 % (ss_hot).

.. list-table:: Power-down, extracted bias
   :header-rows: 1

   * - Corner
     - VDD
     - VDDPA
     - Total
     - Stacked Vds, XM1 to XM4
     - Driver Vds
     - Largest Vds, VDD absent
   * - tt
     - 1.80 uA
     - 3.30 uA
     - 5.10 uA
     - 0.825, 0.825, 0.825, 0.826 V
     - 0.900, 0.900 V
     - 0.901 V
   * - ss_hot
     - 1.43 uA
     - 2.64 uA
     - 4.07 uA
     - 0.748, 0.748, 0.748, 0.756 V
     - 0.810, 0.810 V
     - 0.905 V
   * - ss_cold
     - 1.51 uA
     - 2.80 uA
     - 4.32 uA
     - 0.711, 0.722, 0.736, 0.832 V
     - 0.810, 0.810 V
     - 0.981 V
   * - ff_cold
     - 2.31 uA
     - 4.20 uA
     - 6.51 uA
     - 0.895, 0.893, 0.893, 0.919 V
     - 0.990, 0.990 V
     - 0.919 V
   * - ff_hot
     - 1.92 uA
     - 3.31 uA
     - 5.23 uA
     - 0.750, 0.750, 0.750, 0.751 V
     - 0.831, 0.789 V
     - 0.901 V

The pd_current row (at most 10 uA, tt) reads 5.10 uA and the pd_vds row (at
most 2.0 V, every corner) 0.990 V at worst, the driver at ff_cold. No Vds is
negative, so no p-well junction is forward. With VDD absent, VDDPA draws 3.2 to
4.2 uA, the hold ladder's current. The schematic bias at commit 1f93107 gave
5.18, 4.13, 4.39, 6.61 and 5.31 uA, a little more than the drawn one, whose
hold ladders are units with a head each, and the same Vds within 1 mV.

Active mode, extracted, at tt: quiescent power 64.84 mW against 64.80 mW
before (the shifter's pull-up, the hold ladder and the cascode's divider add
9 uA from VDDPA and 2 uA from VDD); sparam gain 27.29 dB against 27.24 dB,
k_min 135.1 against 138.6, and S11 -10.002 dB against -10.008 dB, still inside
the stretch row. The remaining S11 shift is VLIN's wiring, 150 fF against
135 fF before: scaling it to 135 fF in a scratch copy of the extraction gives
-10.008 dB.

The function bench (``signoff sim signoff/pa.toml function --corner CORNER
--samples 0``, extracted) now wakes with the PMOS mirror's gate and VLIN
starting from VDD. It gives 27.10 dB 1 us after PD falls at tt (27.04 dB
before) and 26.08 dB at ss_hot. The slowest node is MP's gate, settled 400 ns
after PD falls at tt and 437 ns at ss_hot (260 ns at tt before); the driver's
bias settles at 353 and 375 ns and the main one at 155 and 165 ns. Isolation
with PD high reads -50.5 dB at tt and -38.5 dB at ss_hot, against -59.8 dB at
tt before, because the stacked devices are now all off in power-down rather
than held on at their ladder taps, and the function bench reads it at 300 ns,
before the hold ladder has settled. We did not trace how much of the ss_hot
figure comes from the diode state that the function bench still shows there
(370 uA from VDDPA from 200 to 290 ns). No row holds either figure.

The planted fault ``tests/faults/no_pd_ladder.patch`` leaves the stack's hold
ladder out of the schematic and the layout alike, so LVS still matches. In a
patched copy (``make layout``, ``signoff extract signoff/core.toml pa_bias``
and the pd bench at each corner, extracted), nothing holds the stack gates
but switch leakage, and pd_vds reads 2.13, 3.06, 2.31, 2.33 and 3.22 V at tt,
ss_hot, ss_cold, ff_cold and ff_hot, XM1 taking the most at the cold corners
and tt and XM2 at the hot ones. The row fails at each.

Not run for this change: the ramp, model, linearizer and twotone benches, the
function bench at ss_cold, ff_cold and ff_hot, the crossings, the mismatch
samples and a whole sign-off run.

Slow function bench after the power-down change
-----------------------------------------------

With the power-down of the second phase the function bench ran for more than
30 minutes at tt and at ss_cold in the whole CI run of commit d40cea5 and gave
no value there, so the function rows of pa and core failed at those corners.
The first 200 ns of the run took 20 s, but 500 ns took 190 s with the envelope
bias and more than 300 s without it (``signoff sim`` of the bench cut to
500 ns, tt, schematic). In power-down the stack is off and held only by its
hold ladder, and the p-well diodes' series resistance with their capacitance is
the same 0.7 ps mode that the pd bench met. Setting that resistance to zero, as
the pd bench does, brought the 500 ns cut to 38 s. The whole bench then takes
229 s at tt and 212 s at ss_cold on a loaded machine and reads 27.31 and
27.80 dB (``signoff sim signoff/pa.toml function --corner CORNER``, extracted
bias, commit 1ac1499). The diodes' loss at the carrier is under 0.5 % of their
reactance.

Slower transients in the second phase
-------------------------------------

In the whole CI run of commit d40cea5 the ramps took more than 38 minutes each
with eight runs on the eight cores, against 10 to 13 minutes in the CI runs of
the first phase, and the next whole run passed CI's 120 minutes. Side-by-side
cuts on a loaded machine first pointed nowhere: the same 400 ns of the ramp
deck at tt, on the schematic, took 100 s of CPU on the circuits of the first
phase and 244 s on those of this round, and still 249 to 340 s with any one of
the envelope bias, the power-down switches, the main stage's isolation network
or the main replica set back to the first phase's.

ngspice's own counts (``rusage all`` after a 400 ns cut of the ramp deck at tt,
schematic, quiet machine) found it. Both circuits took about 100,700 time points
and 1,035,000 Newton iterations, 10.3 a point; the new one has 396 equations
against 209, so each iteration costs 2.4 times as much, 232 s against 87 s.
Neither was new: ten iterations a point had been the first phase's as well. Cut
to 100 ns, the same deck took 2.1 iterations a point with the main stage's well
diodes taken out, and 2.1 with only the series resistance of the four p-well
diodes set to zero, and ran 5.8 times faster (48.7 s against 8.4 s). That
resistance, about an ohm against 0.75 pF, is the 0.7 ps mode that the pd and
function benches had met in power-down; under drive, Newton's iterations do not
settle on its internal node. A 300 ns tone at -3 dBm available, past P1dB, at tt
on the schematic moved by 0.008 dB and 0.07 degrees when it was zeroed.

The resistance also spoils the operating point. An ``op`` of the quiescent
deck at ff_hot (extracted bias, run by hand with signoff's header and
.spiceinit) gave the four stacked main devices 11.890, 12.003, 12.229 and
12.569 mA of drain current in the one solution, though they are in series, and
zero-volt probes in series with the well diodes read 16 to 180 pA. VDDPA's
current was 12.76 mA, and 12.68 mA when the probes were added. With the
resistance zeroed the four devices carry 11.900 mA to within a nanoampere and
VDDPA 12.09 mA. The stack's gate voltages are the same in both; the stack nodes
moved by 0.9 to 4.3 mV. The quiescent bench's transient had read 11.91 mA of
VDDPA with the resistance and reads 12.09 mA without it.

The resistance is therefore zeroed in every deck of the whole PA: the
transients (ramp, constant drive, two tones, quiescent), as the pd and function
benches already did, and the sparam and bias benches, whose small-signal runs
stand on the operating point. Zeroed, the sparam bench reads 27.493 dB at tt,
22.902 dB at ff_hot and 32.545 dB at ff_cold (``signoff sim``, extracted,
against 27.47, 22.80 and 32.49 dB in the CI run of commit d40cea5), and the bias
bench's slowest node at ss_hot is unchanged at 42.39 ns.

With the resistance zeroed, the whole ramp at tt (extracted driver, linearizer
and bias, ``signoff sim signoff/pa.toml ramp --corner tt``) took 13.6 minutes
on a machine running five other ramps, and read P1dB 16.857 dBm, AM-PM
0.763 deg, PAE 37.02 % and imd3_est -30.72 dBc.

The ramp's 5 ps Gear step dated from a check made with the resistance in place
(see "Time step and simulator noise"), when a 10 ps step moved P1dB by 0.13 dB
and AM-PM by 0.14 deg. Without it the two steps agree far closer (``signoff
sim`` of the ramp bench with ``step_max`` set to 10 ps in a scratch copy of the
deck, extracted core, runs side by side with others):

.. list-table::
   :header-rows: 1

   * - Corner and step
     - Wall time
     - P1dB
     - AM-PM
     - PAE
     - imd3_est_dbc
   * - tt, 5 ps
     - 13.6 min
     - 16.857 dBm
     - 0.763 deg
     - 37.02 %
     - -30.72 dBc
   * - tt, 10 ps
     - 8.1 min
     - 16.870 dBm
     - 0.777 deg
     - 37.08 %
     - -30.79 dBc
   * - ff_cold, 5 ps
     - 10.3 min
     - 14.970 dBm
     - 0.129 deg
     - 24.49 %
     - -28.45 dBc
   * - ff_cold, 10 ps
     - 5.4 min
     - 14.944 dBm
     - 0.124 deg
     - 24.40 %
     - -28.46 dBc

AM-PM moves by 0.015 deg at most, well inside the 0.1 deg that the plan
allows, so the ramp bench and the linearizer comparison now take Gear steps of
10 ps.

Steps of 20 ps were tried next, on the same benches (``signoff sim`` with a
scratch copy of the deck, four ramps side by side). They took 2.9 to 4.7
minutes a ramp, half of 10 ps, but against 10 ps (the CI run of commit 1db7b31)
they moved P1dB by -0.013 dB at tt, -0.047 dB at ff_cold, +0.001 dB at ss_hot
and -0.058 dB at ff_hot, and AM-PM by at most 0.016 deg. The plan keeps a
longer step only where P1dB moves less than 0.05 dB. At ff_hot, where P1dB has
0.15 dB of margin, it moved more, so the ramps keep 10 ps.

The whole CI run of commit 1db7b31 (clean clone, empty HOME, 8 cores) then
took 39.9 minutes and 168 CPU minutes, against over 120 minutes before. The pa
benches took 24 minutes and its faults 12 more, most of them the 48-finger
mirror's model bench, whose own ramp runs to a higher P1dB. Both figures are
above the aims of 30 minutes and 150 CPU minutes, and stand in the pending
list.

The function benches of pa and core, ten runs of 1.31 us, took 27 of those CPU
minutes. Their steps of at most 10 ps were raised to 20 ps: ``signoff sim`` of
the bench read 27.288 dB at tt (a hand run of the CI deck), 22.529 dB at
ff_hot and 27.786 dB at ss_cold, against 27.305, 22.546 and 27.802 dB on 10 ps
in the CI run of commit 1db7b31, with every wake-up time the same to 0.1 ns, in
half the time. The function rows hold 18 dB.

The whole CI run of commit d158ac0, with that step, took 35.1 minutes and
150.2 CPU minutes (149.0 user, 1.1 system). Its figures are those of commit
1db7b31 to the last digit except the function rows, which moved by 0.013 to
0.018 dB. The wall time is still above the 30 minutes aimed at: the pa benches
take 22 minutes, because the twotone bench, whose ramp, tones and model run one
after the other, starts among the last, and the faults 11 more, nearly all of
them the 48-finger mirror's model bench.

Carrier as a parameter
----------------------

Band 8 (880 to 915 MHz uplink, centre 897.5 MHz) brings rows that set the
carrier through the parameter f0, and signoff refuses a bench whose deck never
uses a parameter that a row sets. Every bench that works at the carrier now
takes f0, 836.5 MHz by default: the sparam bench's gain point, the ramp, the
constant drive, the two tones (2 MHz either side), the function bench, and the
command benches, whose decks end with the carrier's ``.param`` so that it wins
over the drive files' defaults. The control sections derive their time step
(32 points a cycle), the ramp's hold and its 0.1 dB windows from f0, and the
post scripts read it from ``benches/carrier.tcl``.

The first band-8 ramp (``signoff sim signoff/pa.toml ramp --corner tt --at
f0=897.5e6``) ran, but its post script failed: 25 ns of ramp is 22 cycles at
897.5 MHz, and the running mean that smooths the phase takes only an odd
width. The width is now the odd number of cycles nearest 25 ns, 21 at
836.5 MHz (as before) and 23 at 897.5 MHz. With it, the same run read P1dB
16.77 dBm, AM-PM 1.45 deg, PAE 36.2 % and imd3_est -30.97 dBc at tt on the
band-5 tuning.

Band 8 on the band-5 tuning
---------------------------

The sparam bench (``signoff sim signoff/pa.toml sparam --samples 0``, commit
a2f3658, schematic matches and main stage, extracted driver, linearizer and
bias) gave the starting point. S21 fell 1.7 to 1.8 dB from 836.5 to 897.5 MHz
at every corner, S11 at 897.5 MHz was -7.5 to -8.2 dB, the gain varied 0.7 dB
across band 5 and 1.0 to 1.1 dB across band 8, and the main gate's swing
against the driver drain's (V(gm)/V(dd), the envelope detector's drive) rose
0.55 to 0.82 dB from the first centre to the second. The ramp at ff_hot read
14.15 dBm in band 5 and 13.15 dBm in band 8, the latter under the 14 dBm row.

One tuning for both bands
-------------------------

The interstage series arm (9.5 nH, the 5 pF block and the main gate) was
capacitive at the carrier, so it stepped the main gate's resistance up into a
driver load that grew towards low frequency. S21 peaked near 600 MHz and fell
through both bands. Centring that peak would have lifted ff_cold towards 39 dB.
Instead the arm is made series-resonant with the main gate near 867 MHz
(11.25 nH). The driver then works into about the arm's own resistance, V(gm)/V(dd)
peaks between the two centres, and the gain does not rise: ff_cold peaks at
33.4 dB, so the 4.5 dB cut at the driver gate that the plan expected was not
needed.

- Near resonance the arm's susceptance falls with frequency, and the gain fell
  0.9 dB from 836.5 to 897.5 MHz. A 4.8 pF MIM shunt at the driver drain, with
  the unchanged 14.5 nH feed, cancels it. The feed inductor itself hardly acts
  there: from 5 to 30 nH it moved the tilt by under 0.2 dB, because the arm's
  30 to 40 ohm dominates the node.
- Resonance alone lifted V(gm)/V(dd) to 1.8 dB at tt, against 0.89 dB before,
  and the detector then saw less of the drive for the same main-gate swing. A
  4.6 ohm res_high_po in the arm (22 units of 5.73 by 0.5 um) holds the peak
  down. One wide device of the same value detuned the arm, because the
  resistor's capacitance to the substrate grows with its width, and moved the
  ratio's difference between the centres to 2.3 dB.
- The input match's series resistor was four units of 5.73 by 0.6 um. Each
  unit at that length is about 100 ohm, of which 59 ohm is its contact heads,
  so the four put 28 ohm in series with a gate of about 23 ohm and wasted half
  the input power. Seventeen units of 0.5 um (6 ohm) with a 2.3 pF shunt at RFIN
  form an L-section, with a 9.7 nH inductor and a 20 pF block whose reactance
  moves little between the bands.
- pa_nolin's pad and resistor were set again for the new match: at tt its gain
  was within 0.45 dB of the PA's at both centres, and its S11 within 1.1 dB (a
  scratch copy of the sparam bench pointed at pa_nolin, with the 6.7 ohm arm
  below).

After the retune (``signoff sim signoff/pa.toml sparam --samples 0`` at commit
0d369de, with the stack gate capacitors below) every corner in both bands holds
the flatness within 0.28 dB, the drive ratio's difference within 0.041 dB and
S11 at -15.4 dB or better, and S11 at tt is -18.0 and -22.8 dB at the two
centres. These are now project rows (gain_flatness, gain_flatness_band8,
drive_ratio, s11_centres and gain_ceiling_band8).

The retune moved the gain peak below the bands from about 560 MHz to about
430 MHz and raised it: 36.0 dB at tt and 40.2 dB at ff_cold (CI run of commit
2cde3d7), against 34.2 and 38.8 dB near 560 MHz before (CI run of commit
d158ac0). K stays above 1 there, so it is a matter for the filtering ahead of
the PA, which the datasheet states, and not a row.

The 4.6 ohm arm first failed the p1db row at ff_hot. On the old stack
capacitors it gave V(gm)/V(dd) 1.19 dB there against 1.12 dB before, yet the
envelope boost at P1dB fell from 34 to 23 mV and P1dB from 14.15 to 13.56 dBm
in band 5 (``signoff sim`` ramp at commit aa2a4d3): the ratio's level, not
only its change between the bands, sets how much of the drive the detector
sees. The larger stack gate capacitors below mended it (14.95 dBm in the CI
run of commit 2cde3d7).

A 6.7 ohm arm (V(gm)/V(dd) 0.65 dB at ff_hot) was tried as well. With the
stack's gate capacitors below it raised ff_hot's P1dB from 14.95 to 15.34 dBm
in band 5 and from 15.22 to 15.60 dBm in band 8 (``signoff sim`` ramps,
commits 0d369de and c743837). At tt its ramps read imd3_est -30.53 dBc in band
5 and -30.38 dBc in band 8, against -30.66 and -30.58 dBc on the model bench
with the 4.6 ohm arm, and the imd3 row at tt has the least margin of any. The
arm stays at 4.6 ohm, and the boost mirror at 14 units, since ff_hot clears
14.5 dBm without more boost.

Stack gate capacitors for the hot corners
-----------------------------------------

At ff_hot P1dB was 14.15 dBm in band 5 and 13.15 dBm in band 8, with XM1 at
0.165 V of Vds at P1dB while XM4 kept 0.38 V (``signoff sim`` ramp at commit
a2f3658). A larger XC2 holds the second gate nearer AC ground, so the first
stack node swings less and XM2 takes part of XM1's swing. XC2 went from 1.37 to
2.0 pF (two 22.36 um units) and XC4 from 0.32 to 0.40 pF. On the old matches
this raised P1dB by 1.6 dB at ff_hot, 0.7 dB at ss_hot and 0.5 dB at tt, and
PAE at tt from 37.1 to 39.7 %, while imd3_est at tt moved from -30.79 to
-30.61 dBc. XC2 stops at 2.0 pF because 2.6 pF cost 0.36 dB of imd3_est at tt.

The plan expected the gate capacitors to move ff_hot and ss_hot in opposite
directions. They did not: a larger XC2 raised both. A smaller XC4 (0.24 pF)
lost 0.7 dB at ff_hot, because it moves swing onto XM3 rather than XM4. The
ladder's DC split (0.05 V more for XM1, from XM2 and XM3) gave 0.35 dB at
ff_hot alone but nothing on top of the larger XC2, because XM2 then reached its
knee. A lower load line (57 ohm, 10 pF block and 16 nH feed) gained 0.17 dB at
ff_hot in band 8 and a higher one (64 ohm) lost 0.25 dB. The ladder, the hold
ladder and the output match are therefore left as they were, so the drawn bias
is unchanged.

.. list-table:: Least and peak Vds of XM1 to XM4 at P1dB (V), ``signoff sim`` ramps, old matches, before (a2f3658) and after (136b778)
   :header-rows: 1

   * - Corner, band
     - P1dB
     - XM1
     - XM2
     - XM3
     - XM4
   * - ff_hot, 5
     - 14.15 to 15.73 dBm
     - 0.165/1.273 to 0.157/1.244
     - 0.284/1.127 to 0.208/1.231
     - 0.283/1.105 to 0.269/1.128
     - 0.383/1.111 to 0.236/1.344
   * - ss_hot, 5
     - 14.98 to 15.65 dBm
     - 0.201/1.145 to 0.203/1.107
     - 0.241/1.060 to 0.190/1.102
     - 0.188/1.128 to 0.184/1.104
     - 0.207/1.375 to 0.153/1.525
   * - ff_hot, 8
     - 13.15 to 14.84 dBm
     - 0.199/1.243 to 0.187/1.221
     - 0.314/1.090 to 0.224/1.179
     - 0.317/1.065 to 0.295/1.089
     - 0.415/1.031 to 0.254/1.230
   * - ss_hot, 8
     - 14.89 to 15.60 dBm
     - 0.210/1.145 to 0.213/1.108
     - 0.255/1.073 to 0.200/1.120
     - 0.196/1.108 to 0.191/1.086
     - 0.216/1.343 to 0.159/1.490

Peak Vds rose to 1.65 V at ss_cold and 1.63 V at tt (XM4), inside 2.0 V, and
pd_vds (0.99 V at ff_cold), the quiescent power (66.6 mW at tt) and bias_tau
(42.4 ns) did not move.

With the retuned matches, the same capacitors give these figures in the whole
CI run of commit 2cde3d7 (least / peak Vds at P1dB, V):

.. list-table::
   :header-rows: 1

   * - Corner, band
     - P1dB
     - XM1
     - XM2
     - XM3
     - XM4
   * - ff_hot, 5
     - 14.95 dBm
     - 0.171/1.213
     - 0.211/1.177
     - 0.277/1.079
     - 0.239/1.261
   * - ss_hot, 5
     - 15.41 dBm
     - 0.199/1.096
     - 0.187/1.092
     - 0.182/1.088
     - 0.152/1.493
   * - ff_hot, 8
     - 15.22 dBm
     - 0.162/1.226
     - 0.212/1.203
     - 0.280/1.091
     - 0.243/1.260
   * - ss_hot, 8
     - 15.48 dBm
     - 0.199/1.100
     - 0.191/1.097
     - 0.187/1.076
     - 0.156/1.466

P1dB at ff_hot in band 5 is 0.8 dB lower than on the old matches (15.73 dBm),
because the new interstage gives the envelope detector a little less of the
drive there (see "One tuning for both bands"). XM1 is still the first to its
knee at ff_hot, but XM2 and XM4 are now within 0.04 to 0.07 V of it.

Whole run in both bands
-----------------------

The whole CI run of commit 2cde3d7 (clean clone, empty HOME, 8 cores, nothing
else on the machine) ended in SIGNOFF PASS for pa and core in 22.1 minutes and
106.4 CPU minutes. Band 8 doubled the ramps and model benches, yet the run is
shorter than the loaded one-band runs of commits d158ac0 and e9f410c (35.1 and
36.9 minutes, about 150 CPU minutes): a ramp took 3.7 to 4.5 minutes here
against 8 to 10 minutes in those runs, which shared the machine with other
work. The cost row has left the pending list.

Corner crossings in both bands
------------------------------

``make crossings`` at commit f020a39 (the design of CI run 2cde3d7) ran the
sparam and ramp benches at the five crossings in both bands, and the bias and
quiescent benches once, on the extracted driver, linearizer and bias. Every
figure that a locked or project row judges at the five corners is inside its
limit at the crossings too:

.. list-table::
   :header-rows: 1

   * - Crossing
     - P1dB, band 5 / 8
     - Peak Vds
     - AM-PM
     - Gain, band 5 / 8
     - Flatness
     - Quiescent power
   * - ff, 85 C, 1.98/3.6 V
     - 17.13 / 17.44 dBm
     - 1.50 V
     - 0.92 deg
     - 27.52 / 27.18 dB
     - 0.19 dB
     - 90.6 mW
   * - ss, 85 C, 1.98/3.6 V
     - 17.68 / 17.81 dBm
     - 1.72 V
     - 1.61 deg
     - 27.78 / 27.45 dB
     - 0.21 dB
     - 78.0 mW
   * - ss, -40 C, 1.98/3.6 V
     - 17.90 / 17.99 dBm
     - 1.81 V
     - 2.26 deg
     - 30.23 / 29.82 dB
     - 0.27 dB
     - 75.4 mW
   * - ff, -40 C, high passives, 1.98/3.6 V
     - 16.23 / 16.10 dBm
     - 1.55 V
     - 1.09 deg
     - 33.53 / 33.10 dB
     - 0.29 dB
     - 88.3 mW
   * - ss, 85 C, low passives, 1.62/3.0 V
     - 16.72 / 16.92 dBm
     - 1.60 V
     - 1.58 deg
     - 25.87 / 25.54 dB
     - 0.17 dB
     - 56.3 mW

Peak Vds, AM-PM and flatness are the worse of the two bands. The largest peak
Vds, 1.81 V at ss, -40 C and 3.6 V, is the top device's. S11 at the centres is
-15.5 dB or better, the drive ratio's difference 0.05 dB at most, K at least
158 and B1 positive, the slowest bias node 41.8 ns, the envelope path 7.7 ns,
the replica's ripple 4.24 % and the driver gate's shift 0.29 mV at most, and
every junction stays reverse-biased (-0.091 V at worst).

Wake-up through the linearizer's CP
-----------------------------------

In power-down the bias pulled VLIN, and with it MP's gate, to VDD while the
driver's gate bias was clamped to VSS, so CP held about 1.8 V through
power-down against about 0.1 V in operation. On wake VLIN fell to its 0.68 V in
a few nanoseconds and CP carried the step onto the driver's gate, whose cycle
mean fell below VSS while the cascode gate was already up. The function bench
(``signoff sim signoff/pa.toml function``, extracted driver, linearizer and
bias, schematic main stage, commit 0baca21 with the wake-up figures added)
read a lowest gate mean of -0.43 V at tt and -0.55 V at ff_cold, and 2.10 V
between the driver CS device's gate and drain at ff_cold. It happened on every
wake-up, with or without RF.

Fix: the linearizer's bias is parked at VSS in power-down, as the driver gate
is. A PMOS switch (32 fingers, 26 ohm at ss_cold, 5 mV at the replica's
200 uA) cuts the replica from VDD, and a small NMOS clamp holds VLIN at VSS,
so CP keeps about its operating charge and no branch draws current. On wake
VLIN rises in about 25 ns and CP lifts the driver gate to about 0.4 V, which
then follows its own bias up. MP's gate sits at VSS in power-down, so MP
holds Vsg = VDD (1.98 V at ff_cold), inside the 2.0 V oxide target. The other
fix that the plan names, holding the driver ladder's release until MP's gate
has settled, was not needed.

The function bench now prints the driver gate's lowest cycle mean and the
largest instantaneous Vds and gate-drain voltage of any driver or stacked
device from PD's fall to the end of the run, and the project rows wake_vds and
wake_vgd hold both to 2.0 V at every corner. After the fix (commit aa603f8,
same bench and cells):

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_gate_min_v
     - wake_vds_max_v
     - wake_vgd_max_v
   * - tt
     - 0.009 V (-0.43 V before)
     - 1.35 V (1.50 V before)
     - 1.20 V (1.86 V before)
   * - ff_cold
     - 0.014 V (-0.55 V before)
     - 1.47 V (1.65 V before)
     - 1.24 V (2.10 V before)
   * - ss_hot
     - 0.005 V
     - 1.24 V
     - 1.17 V
   * - ss_cold
     - 0.002 V
     - 1.37 V
     - 1.14 V
   * - ff_hot
     - 0.011 V
     - 1.28 V
     - 1.18 V

At tt the switch moved VLIN by -5.3 mV (quiescent bench), pd_current from
5.103 to 5.105 uA, bias_tau from 33.3 to 33.1 ns, S11 from -18.04 to
-18.00 dB, and the slowest wake-up node settled 120 ns sooner.

Main stage layout
-----------------

The main stage is drawn by ``layout/pa_main.tcl`` in the manner of the driver.
The four stacked devices are rows of 200 fingers of 5 um, one above the other at
a 16.6 um pitch, which leaves the kit's 6.3 um between their deep n-wells. Each
p-well is tied to its device's source and each deep n-well to its drain, where
the source and drain bars cross the rings east of the row. The gate capacitors
and gate feeds lie west of the stack, the Miller capacitors and their resistors
east of it, the snubber over XM4, and the bypass and filter below it. A
substrate tap frame joins the bottom plates of the gate capacitors, the bypass
and the filter on VSS. The cell is 32,774 um2.

Three parts of the schematic could not be drawn and were changed to units that
the generators draw. Each value was checked at tt in a scratch deck with
signoff's header and .spiceinit:

- XRdamp is three 5.73 by 0.78 um units, 38.98 ohm, the same as the 15 um part.
- XRsnub is three 5.73 by 1.29 um units, 48.61 ohm against 48.65 ohm.
- XCbypass is four 27.33 um units, 6.041 pF against 6.032 pF for the 54.77 um
  square. Units of 27.39 um, equal in area, gave 0.6 % more through the
  perimeter term.

The stacked devices are now written as 200 fingers with m, as the extraction
gives them. The wire loads and the estimated well diodes left the schematic,
since the extraction carries the junctions as capacitance: 0.335 pF across
each device from source to drain (p-well to deep n-well) and 0.14 to 0.15 pF
from each drain to VSS (deep n-well to substrate). The benches' altermod lines
on the diodes' series resistance went with the diodes. The pd bench now reads
the stack's current through a 0 V source in the main stage's return to VSS
(``vmain_return`` in pa and pa_nolin). At tt it read 0.51 nA there against
0.55 nA into the output feed (``signoff sim signoff/pa.toml pd --corner tt``).

The straps must carry the stage's current at P1dB at ff_cold. On the schematic
main stage (``signoff sim signoff/pa.toml ramp --corner ff_cold`` at 0baca21,
with XM1's drain current saved for this run only), XM1 carries 27.8 mA mean,
39.5 mA rms and 72.0 mA at the peak over the carrier cycle of P1dB
(15.95 dBm), and VDDPA 28.1 mA mean. SkyWater's periphery rules leave
electromigration to electrical rules that the open documentation does not list.
We use the kit's own figures, those of the technology LEF of its high-density
cell library at the nominal corner, for a 90 C junction:

.. list-table::
   :header-rows: 1

   * - Layer
     - Mean
     - RMS
   * - metal 1 and 2
     - 2.8 mA/um
     - 6.1 mA/um
   * - metal 3 and 4
     - 6.8 mA/um
     - 14.9 mA/um
   * - metal 5
     - 10.17 mA/um
     - 22.34 mA/um
   * - mcon, via, via2, via3
     - 0.36, 0.29, 0.48, 0.48 mA a cut
     -

Estimates published by the open_pdks maintainer are lower (0.65 mA/um on
metal 1 and 2, 1.5 on metal 3 and 4), and the straps meet those too. n1, n2, n3
and D are metal 4 sheets over the whole row, 100 um wide, and the current
rises into them at every finger through the via3 arrays on the bars (1,250 cuts
a bar), so no bar carries current along its length. VSS leaves XM1 on a
metal 4 sheet 100 um wide and a metal 3 slab 77 um wide. At 27.8 mA that is
under 0.3 mA/um. Each finger's metal 1 strip (0.26 um) carries at most half of its
two fingers' current, 0.14 mA mean and 0.20 mA rms, or 0.54 and 0.76 mA/um.
Each bar has about 600 via1, 500 via2 and 1,250 via3 cuts, where 27.8 mA
needs 96, 58 and 58.

The extracted main stage against the schematic at tt in band 5
(``signoff sim signoff/pa.toml ramp --corner tt --at f0=836.5e6`` and
``signoff sim signoff/pa.toml sparam --corner tt,ff_cold``, before at 0baca21):

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - Small-signal gain
     - 27.68 dB
     - 27.32 dB
   * - P1dB
     - 17.07 dBm
     - 16.88 dBm
   * - AM-PM
     - 0.55 deg
     - 0.54 deg
   * - PAE
     - 38.5 %
     - 37.2 %
   * - Peak Vds, XM1 to XM4
     - 1.26, 1.28, 1.28, 1.58 V
     - 1.28, 1.29, 1.26, 1.53 V
   * - Least Vds at P1dB, XM1 to XM4
     - 0.177, 0.147, 0.154, 0.126 V
     - 0.176, 0.151, 0.167, 0.135 V
   * - S11, tt and ff_cold
     - -18.04, -17.17 dB
     - -17.99, -17.10 dB
   * - K, tt and ff_cold
     - 262, 132
     - 221, 110

The swing moved from XM3 and XM4 towards XM1 and XM2. The extraction adds the
MIM's own metal 3 to metal 4 overlap (see "Drawn core"), 42 and 34 fF on XC3 and
XC4, and 53 fF from each stacked gate to its drain and 87 fF to its source on
top of the device models, from the gate bars beside the source and drain bars.
The gate capacitors are not trimmed again here.

The p-well fault (XM3's p-well tied to the substrate tap, and so to VSS, in place
of its source) fails LVS on pa_main: "port VSS also has 1 nfet_01v8 body".

Envelope bias layout
--------------------

``layout/pa_envbias.tcl`` draws the envelope bias in three rows of single
fingers between dummies, as the bias is drawn. The detector and its idle copy
share one common-centroid row: their fingers go in pairs, detector first and
idle first in turn, and the row's two halves mirror each other about the
centre, where the two cascodes sit between the idle cascode's fingers. Pairs
halve the edges where a detector gate meets an idle gate, and the detector's
gate bus runs under the row with the idle copy's above it, which cut the
coupling from the detector gate to the threshold net from 12 to 6.6 fF. The
standing-current return (14 units) and its one-unit copy Xkeep share the second
row as seven, one and seven fingers, and their enables likewise. The pfet row
holds the boost mirror's 14 output units split seven and seven about the three
one-unit devices (the idle mirror's diode, the boost mirror's diode and the
idle mirror's output), with its centre above the cascodes. The mirror node
climbs on metal 4 straight from the cascode drains to the pfet gates, which
took its wiring from about 50 to 21 fF. The cascodes are drawn as two fingers
at the detector's width, the same total width as before. The cell takes
6084 um2, and DRC and LVS are clean.

The first extraction gave 14.57 dBm of P1dB at ff_hot in band 5 against
14.95 dBm on the schematic, with the main gate's rise at P1dB down from 33.7 to
23.9 mV (``signoff sim signoff/pa.toml ramp --corner ff_hot --at f0=836.5e6``,
schematic main stage). The detector's drain carries about 60 fF of drawn
wiring, which damps the drain swing that helps it rectify, and its mean current
at a fixed drive fell by about 6 %. Fix: XCcouple from 18.2 to 22.8 um
(0.66 to 1.04 pF), with its top plate on the detector gate so that the bottom
plate's substrate capacitance loads SENSE instead. The detector's mean current
at fixed drive is then within 0.3 % of the schematic's at ff_hot and tt, and
P1dB at ff_hot reads 14.97 dBm in band 5 and 15.28 dBm in band 8. The
envelope path's time constant rose by 0.3 to 0.6 ns with the drawn wiring,
8.45 ns at worst (ss_hot), and the replica ripple did not move.

Magic exits 0 after a Tcl error inside a layout script, so ``make`` counted the
step as done and an older GDS stayed in place, which only its time stamp gave
away. The GDS and merged-netlist rules now delete the old file first and stop
the build when the script did not write a new one.

Stack set again on its extraction
---------------------------------

The extraction moves the stack's division and, at ff_hot, lowers P1dB. The table
compares the main stage's extraction with its schematic, which since the drawing
uses only drawable sizes and carries no wire loads and no junction diodes. Both
columns are ``signoff sim signoff/pa.toml ramp --corner tt,ff_hot`` at commit
2a5d878, with every other cell extracted and the ladder and gate capacitors as
they were before this trim (XC2 2.0 pF, equal DC Vds). Least and peak Vds are
at P1dB, XM1 to XM4.

.. list-table::
   :header-rows: 1

   * - Corner, band
     - Gain
     - P1dB
     - AM-PM
     - Least Vds (V)
     - Peak Vds (V)
   * - tt, 5, schematic
     - 27.63 dB
     - 17.00 dBm
     - 0.74 deg
     - 0.176, 0.146, 0.157, 0.129
     - 1.29, 1.29, 1.29, 1.58
   * - tt, 5, extracted
     - 27.28 dB
     - 16.86 dBm
     - 0.50 deg
     - 0.177, 0.152, 0.167, 0.135
     - 1.28, 1.28, 1.26, 1.53
   * - tt, 8, schematic
     - 27.33 dB
     - 17.16 dBm
     - 0.43 deg
     - 0.172, 0.148, 0.161, 0.131
     - 1.30, 1.30, 1.28, 1.56
   * - tt, 8, extracted
     - 26.99 dB
     - 17.06 dBm
     - 1.08 deg
     - 0.169, 0.154, 0.171, 0.138
     - 1.29, 1.32, 1.25, 1.52
   * - ff_hot, 5, schematic
     - 23.53 dB
     - 14.73 dBm
     - 0.62 deg
     - 0.178, 0.211, 0.289, 0.254
     - 1.23, 1.17, 1.07, 1.24
   * - ff_hot, 5, extracted
     - 23.06 dB
     - 14.36 dBm
     - 1.96 deg
     - 0.181, 0.220, 0.310, 0.274
     - 1.21, 1.18, 1.06, 1.19
   * - ff_hot, 8, schematic
     - 23.22 dB
     - 14.98 dBm
     - 1.08 deg
     - 0.171, 0.212, 0.292, 0.258
     - 1.24, 1.20, 1.08, 1.23
   * - ff_hot, 8, extracted
     - 22.74 dB
     - 14.79 dBm
     - 2.84 deg
     - 0.165, 0.219, 0.308, 0.275
     - 1.23, 1.20, 1.10, 1.20

The extraction costs 0.35 to 0.48 dB of gain, from the drawn gate and well
capacitance (87 fF from each stacked gate to its source and 53 fF to its drain
beside the devices' own, and about 0.34 pF of p-well to deep n-well junction
across each device). At ff_hot P1dB fell 0.37 dB in band 5 to 14.36 dBm, under
the 14.5 dBm aim. XM1 reached its knee first there (0.18 V) while XM3 kept
0.31 V, and the stage compressed at a lower drive, so the envelope boost at
P1dB fell from 34 to 27 mV. The AM-PM at ff_hot grew to 2 to 3 deg, still far
inside the 6 deg row.

Each lever was tried alone at ff_hot and tt in band 5 (``signoff sim
signoff/pa.toml ramp --corner ff_hot,tt --at f0=836.5e6``, every cell extracted,
from 14.36 dBm at ff_hot and -30.82 dBc of imd3_est at tt):

- The output feed from 15 to 14 nH: 14.34 dBm. The load line is not what
  moved.
- The boost mirror from 14 to 16 units: 14.63 dBm, imd3_est -30.77 dBc.
- XC2 from 2.0 to 2.4 pF: 14.62 dBm, imd3_est -30.73 dBc. XM2 is then as near
  its knee as XM1.
- 35 mV of DC Vds moved from XM3 to XM1 (Xmain_ladder1 from 4.60 to 4.82 kohm,
  Xmain_ladder3 from 4.52 to 4.30 kohm, so VGM2 and VGM3 rise and VGM4 stays):
  14.53 dBm, imd3_est -30.81 dBc.

XC2 and the DC split together gave 14.74 dBm at ff_hot and 15.18 dBm in band 8,
15.47 and 15.57 dBm at ss_hot, and an imd3_est of -30.69 dBc at tt, so both
were kept and the boost mirror stays at 14 units, clear of the IMD3 margin. At
tt the stacked devices now sit at 0.86, 0.82, 0.79 and 0.83 V of DC Vds
(quiescent bench), and the quiescent power rose from 66.6 to 67.6 mW. The
drawn bias and main stage follow their schematics (DRC, LVS and extraction
clean, ``signoff run signoff/core.toml --only drc,lvs,pex``).

In the whole CI run of commit 3bcd4af, with every drawn cell extracted, the
trimmed stack gives (least / peak Vds at P1dB, XM1 to XM4, V):

.. list-table::
   :header-rows: 1

   * - Corner, band
     - P1dB
     - XM1
     - XM2
     - XM3
     - XM4
   * - tt, 5
     - 16.99 dBm
     - 0.190/1.295
     - 0.132/1.318
     - 0.156/1.228
     - 0.134/1.544
   * - tt, 8
     - 17.19 dBm
     - 0.180/1.306
     - 0.133/1.354
     - 0.159/1.222
     - 0.137/1.535
   * - ff_hot, 5
     - 14.75 dBm
     - 0.194/1.229
     - 0.184/1.217
     - 0.271/1.036
     - 0.260/1.215
   * - ff_hot, 8
     - 15.19 dBm
     - 0.176/1.247
     - 0.183/1.247
     - 0.270/1.084
     - 0.261/1.230
   * - ss_hot, 5
     - 15.48 dBm
     - 0.198/1.132
     - 0.164/1.143
     - 0.182/1.046
     - 0.162/1.473
   * - ss_hot, 8
     - 15.58 dBm
     - 0.196/1.139
     - 0.168/1.160
     - 0.186/1.052
     - 0.167/1.453

At ff_hot XM1 and XM2 now reach their knees together, and XM3 and XM4 keep
about 0.08 V more. AM-PM at tt reads 0.25 deg in band 5 and 0.59 deg in band 8,
and at ff_hot 1.76 and 2.64 deg. The largest peak Vds is 1.60 V (XM4 at
ss_cold).

Linearizer set last
-------------------

MP's size and VLIN were set again once the bias, the matches and the drawn main
stage were final, from the ramps of pa and pa_nolin in the linearizer bench
(``signoff sim signoff/pa.toml linearizer --corner tt``). The finger count is
the strong lever, because LP steepens MP's own change of capacitance
(x = w0^2 LP C_MP). VLIN is a weak one: 24 sink fingers in place of 20, which
lower VLIN by a few millivolts, moved the ratio from 1.76 to 1.73.

Before the main stage was drawn (schematic main stage and envelope bias, commit
0baca21), pa_nolin's phase fell 0.98 deg from -20 dBm to P1dB, and the PA's
fell 0.47 deg with 64 fingers (ratio 1.76). 72 fingers gave a ratio of 2.36 and
80 fingers 3.64, but 80 fingers also moved the input match, so that gain
flatness in band 8 at ff_cold rose to 0.48 dB against the 0.5 dB row.

On the drawn core, with the stack set again, pa_nolin's AM-PM fell to 0.52 deg
(its phase falling 0.46 deg), so the same MP corrects more of it. Three
attempts at tt (extracted core, commit f84efe7 with the finger count changed in
the schematic and the layout):

.. list-table::
   :header-rows: 1

   * - MP fingers
     - Phase shift with MP
     - AM-PM with MP
     - AM-PM without
     - ampm_ratio
   * - 72
     - +0.28 deg
     - 0.28 deg
     - 0.52 deg
     - 1.84
   * - 60
     - -0.05 deg
     - 0.29 deg
     - 0.52 deg
     - 1.77
   * - 64
     - +0.03 deg
     - 0.25 deg
     - 0.52 deg
     - 2.04

At 64 fingers the net shift from -20 dBm to P1dB is nearly zero, and what is
left (0.25 deg peak to peak) is the curve's own bend inside the span, which
neither side of the count removes. 72 fingers also raised band 8's flatness at
ss_cold to 0.45 dB. MP keeps its 64 fingers and VLIN its 20 sink fingers, so
the linearizer and its layout are as they were, and the stretch row reads 2.04
at tt, near its limit of 2 and within the simulator's phase noise of it
(about 0.1 deg after the 21-cycle mean).

Corner crossings on the drawn core
----------------------------------

``make crossings`` at commit 0b1cc7d, whose circuits are those of CI run
3bcd4af (its layout scripts share more helpers, with the same devices and
capacitances), ran the sparam and ramp benches at the five crossings in both
bands, and the bias and quiescent benches once, with all five drawn cells
extracted. While it ran, the bias's layout was rebuilt from a shared row
helper, which moved its wiring capacitance by under 0.1 fF.
Every figure that a locked or project row judges at the five corners is inside
its limit at the crossings too:

.. list-table::
   :header-rows: 1

   * - Crossing
     - P1dB, band 5 / 8
     - Peak Vds
     - AM-PM
     - Gain, band 5 / 8
     - Flatness
     - Quiescent power
   * - ff, 85 C, 1.98/3.6 V
     - 16.48 / 17.08 dBm
     - 1.54 V
     - 1.16 deg
     - 27.56 / 27.24 dB
     - 0.18 dB
     - 93.9 mW
   * - ss, 85 C, 1.98/3.6 V
     - 17.72 / 17.89 dBm
     - 1.69 V
     - 1.03 deg
     - 27.43 / 27.12 dB
     - 0.20 dB
     - 77.2 mW
   * - ss, -40 C, 1.98/3.6 V
     - 17.86 / 17.99 dBm
     - 1.78 V
     - 1.60 deg
     - 29.87 / 29.50 dB
     - 0.26 dB
     - 74.5 mW
   * - ff, -40 C, high passives, 1.98/3.6 V
     - 16.09 / 15.93 dBm
     - 1.50 V
     - 0.80 deg
     - 33.78 / 33.37 dB
     - 0.28 dB
     - 92.5 mW
   * - ss, 85 C, low passives, 1.62/3.0 V
     - 16.93 / 17.18 dBm
     - 1.61 V
     - 2.61 deg
     - 25.38 / 25.10 dB
     - 0.15 dB
     - 55.6 mW

Peak Vds, AM-PM and flatness are the worse of the two bands. The largest peak
Vds, 1.78 V at ss, -40 C and 3.6 V, is the top device's. S11 at the centres is
-15.5 dB or better, the drive ratio's difference 0.06 dB at most, K at least
162 and B1 positive, the slowest bias node 41.6 ns, the envelope path 8.5 ns,
the replica's ripple 3.94 % and the driver gate's shift 0.35 mV at most, and
every junction stays reverse-biased (-0.100 V at worst). imd3_est_dbc, which
no row holds away from tt, reads -28.1 dBc at ss, 85 C with low passives and
-28.5 dBc at ff, -40 C with high passives. Before this run the crossings
configuration still simulated the main stage and envelope bias from their
schematics; it now lists their layouts as signoff/pa.toml does.

Speed of the envelope path
--------------------------

The envelope path reads 7.32 ns at tt and 8.70 ns at ss_hot on the extracted
core (``signoff sim signoff/pa.toml bias --corner tt,ss_hot --samples 0`` at
commit bb418bd), 29 degrees of lag at 10 MHz of envelope. Its parts were read
on the same netlists in a scratch deck with signoff's header and .spiceinit,
from small-signal currents into the mirror node, BOOST and VGM1, from the
admittance at BOOST with VGM1 held, and from a 70 uA step straight into BOOST
(tt / ss_hot, extracted core):

.. list-table::
   :header-rows: 1

   * - Part
     - Resistance
     - Capacitance
     - Time constant
   * - Mirror node
     - 31 / 35 kohm
     - about 56 fF, 21 fF of it wiring
     - 1.76 / 1.99 ns
   * - BIAS node, VGM1 held
     - 254 / 295 ohm (XRiso1)
     - 13.1 / 13.9 pF: XCbypass 6.0 pF, and 6.7 pF on the gate through
       XRdamp, mostly the interstage's 5 pF DC block to the driver drain
     - 3.3 / 4.1 ns
   * - VGM1 with BIAS open
     - 99 / 112 ohm (the replica's 1/gm)
     - XCfilter 14.4 pF
     - 1.4 / 1.6 ns
   * - Gate behind XRdamp
     - 39 ohm
     - 6.7 pF
     - 0.26 ns

From BOOST the gate sees 353 / 406 ohm, 3 dB down at 5.3 / 6.5 ns, and a step
into BOOST reaches 63 % in 5.76 / 6.90 ns, so the mirror node adds 1.6 /
1.8 ns. Most of the path is the BIAS node: XRiso1 and the replica's 1/gm in
series, against XCbypass and the gate side. XCfilter sits behind XRiso1 and
hardly counts.

Each lever was then tried on the schematic, with pa_bias, pa_envbias and
pa_main simulated from their schematics (their layouts left out of a scratch
copy of the configuration) and the unchanged schematic as the baseline:
``signoff sim signoff/pa.toml bias --corner tt,ss_hot``, ``ramp --corner
ff_hot`` and ``model --corner tt``, all with ``--samples 0``. A larger boost
mirror keeps the boost's size where a change lowers the resistance from BOOST,
with the standing current's return scaled alike.

.. list-table::
   :header-rows: 1

   * - Change
     - envelope_tau_ns, tt / ss_hot
     - P1dB at ff_hot, band 5 / 8
     - replica_ripple_pct at ff_hot
     - imd3_dbc at tt, band 5 / 8
   * - None
     - 6.46 / 7.76
     - 15.37 / 15.67 dBm
     - 4.24
     - -30.26 / -30.21 dBc
   * - XCfilter 12.6 pF
     - 6.42 / 7.71
     - 15.37 / 15.67 dBm
     - 4.80
     - -30.26 / -30.21 dBc
   * - XCbypass 5.0 pF
     - 6.12 / 7.29
     - 15.10 / 15.14 dBm
     - 4.53
     - -30.31 / -30.38 dBc
   * - XRiso1 208 ohm, XCfilter 19.8 pF, boost mirror 16
     - 6.19 / 7.37
     - 15.44 / 15.72 dBm
     - 3.73
     - -30.25 / -30.20 dBc
   * - Main replica 24 fingers, its leg 1.44 mA, boost mirror 16
     - 5.79 / 6.86
     - 15.33 / 15.63 dBm
     - 4.07
     - -30.24 / -30.18 dBc
   * - Main replica 36 fingers, its leg 2.16 mA, boost mirror 17
     - 5.60 / 6.63
     - 15.36 / 15.67 dBm
     - 3.88
     - -30.22 / -30.14 dBc
   * - Standing current 8 uA, its return 28 units
     - 6.28 / 7.99
     - not run
     - not run
     - not run
   * - Replica 36 fingers with a main switch of 24, XRiso1 208 ohm,
       XCfilter 19.8 pF, boost mirror 20
     - 5.25 / 6.15
     - 15.35 / 15.63 dBm
     - 3.52
     - -30.25 / -30.21 dBc

- XCfilter is the replica_ripple row's margin and buys 0.05 ns.
- A 5 pF bypass cut 6 % but moved the main gate's swing against the driver
  drain's by 0.28 dB from 836.5 to 897.5 MHz at ff_cold (sparam bench),
  against the drive_ratio row's 0.2 dB, and took the boost at P1dB at ff_hot
  from 37.3 to 28.8 mV.
- A lower XRiso1 with a larger XCfilter holds the ripple, but the BIAS node
  keeps its capacitance and the path gains 5 %.
- More replica fingers at the same current density lower the replica's 1/gm
  (99 ohm at tt with 12, 50 ohm with 24). The mirror leg's current rises with
  them through the power-down switch, whose drop takes the mirror's headroom at
  ss_cold: the main stack's quiescent current there fell from 10.33 to
  10.07 mA with 24 fingers and to 9.33 mA with 36 (operating points in the
  scratch deck, schematic). A switch of three times the width restores
  10.36 mA, so this lever costs a wider switch as well as 0.72 mA of VDD for
  every 12 fingers.
- A larger standing current in the mirror diode shortens the mirror node's
  small-signal time constant from 1.09 to 0.80 ns (schematic, tt) but makes
  the step slower at ss_hot.

No single lever reaches 20 % at ss_hot. All of them together do on the
schematic (20.7 % at ss_hot, 18.8 % at tt), and every row run holds there: the
sparam bench at ss_hot and ff_cold reads a gain ceiling of 33.98 dB, a drive
ratio change of 0.062 dB and K of at least 152, and the ramp at ss_cold
16.18 dBm and 1.76 % of ripple. Yet it touches all three drawn bias cells,
adds 1.44 mA of VDD (2.6 mW at tt), 144 mirror and 16 switch fingers, three
filter units and six boost mirror and six return units, and the extracted mirror node's wiring does not shrink with it.
The same change added beside the extracted core in the scratch deck (an ideal
1.44 mA source for the extra mirror fingers, no wiring for the new parts)
reads 6.00 / 7.02 ns against 7.32 / 8.70 ns, 18 and 19 % faster. The path is
left as it is.

The one large term left is the gate side's 6.7 pF, mostly the interstage's DC
block, which the tuning for both bands sets. With that block at 0.5 pF, as a
measure only, the schematic path reads 4.74 / 5.71 ns. A faster path would
come from the interstage, not from the bias cells.

Model with the boost as a state
-------------------------------

The envelope boost reaches the main gate through a path of several ns, so a
two-tone whose envelope moves in tens of ns meets a boost that lags its
settled value, and the memoryless model read the transistors' IMD3 at 10 MHz
spacing 1.4 to 2.4 dB optimistic. The model now carries the boost as a
first-order state:

- ``tau db/dt = G e(a) - b``, with e the settled detector current at the
  source amplitude a and G the boost mirror's gain, so that ``G e(a)`` is the
  settled boost current into the main gate's bias node. The update is exact for
  an input that moves linearly between samples, so any sample spacing against
  tau is stable, and the first sample starts the state settled, so a constant
  drive shows no memory.
- The table holds, for every row of the ramp, e and the output amplitude and
  phase at three boost levels (none, and 1 and 1.5 times the settled boost at
  input P1dB). The model reads it bilinearly at the amplitude and at the state,
  and extends the outer pair of levels beyond them. At tt the settled boost is
  22 uA at P1dB and 217 uA at the ramp's end, 4 dB past it, so the top rows use
  that extension.
- The model bench makes the table at each corner and band from its own runs:
  the ramp, which now reads the boost current through a 0 V source between the
  envelope bias and the main stage (``vboost`` in ``cells/pa.spice``); three
  grid runs, each holding six drives from 20 dB under the ramp's end to its end
  for 150 ns and then 50 ns each, with the boost forced to one level; and the
  envelope steps of the bias bench, which give tau and G.
- At each held drive the grid gives the change in gain and phase that each
  level makes against the settled boost there, and the table's rows are the
  ramp's rows with those changes, taken linearly in dB of drive between the
  held drives. Read at the settled boost, the table gives the ramp back at
  every held drive. The held drives settle within 0.002 dB over their last
  24 ns (grid runs at tt with 100 ns holds, working tree before commit
  9f2017b), so 50 ns holds leave them settled.

The transistor two-tones moved into the model bench (see "Transistor
two-tones in the model bench"), which now also reads W-CDMA ACLR on the model
(see "ACLR on the model").

Boost grid that loaded the driver drain
---------------------------------------

The plan's grid held the detector at its threshold with no RF, and the first
cut did so with 1 nF from the detector's gate to VSS. The grid's level without
boost then read 0.70 dB and 6.0 deg away from the ramp at tt at a drive where
the settled boost is under a tenth of its value at P1dB (grid_check_db and
grid_check_deg, ``signoff sim signoff/pa.toml model --corner tt``, working tree
before commit 9f2017b, extracted core). The cause: with its gate held, the
detector's 1.04 pF coupling capacitor hangs on the driver drain, and the
interstage is detuned.

Fix: the detector is left as it is, and the current forced into the main
gate's bias node at each held drive is the level less the detector's own
boost at that drive on the ramp. The boost at each hold is read at the 0 V
source and the reading is moved to its level along the slope between the
levels at that drive. The same check then read 0.014 dB and 0.022 deg at tt. A
hold's boost misses its level by up to 37 uA at the ramp's end, where the
ramp's own boost lags the held drive's, and that reading moves along a slope
read over about 11 to 16 uA at tt.

Time constant of the boost state
--------------------------------

The first model took tau from the bias bench's envelope_tau, a 5 uA step drawn
from the detector's mirror node (7.3 ns at tt). It agreed with the transistors
at 4 MHz (0.08 dB at tt, 0.10 dB at ff_hot in band 5) but read 0.88 dB
optimistic at 10 MHz at tt in band 5 and 1.02 dB in band 8, over the 1 dB row
(``signoff sim signoff/pa.toml model --corner tt,ff_hot``, working tree before
commit 9f2017b, extracted core). Three attempts:

1. The grid's lowest held drive moved from 12 to 20 dB under the ramp's end,
   since a lagging boost still acts when the envelope has fallen: 0.87 dB at
   tt in band 5 and 1.01 dB in band 8. Not the cause.
2. The same two-tones on the transistors with the boost held fixed (a
   current-controlled source taking the envelope bias's output away and 8 uA
   forced in its place, scratch decks at tt in band 8): -27.93 dBc at 4 MHz
   and -27.74 dBc at 10 MHz. So 1.3 of the transistors' 1.5 dB between 4 and
   10 MHz is the boost's dynamics, and the model held only 0.6 dB of it. At
   ff_hot the model's state follows the main gate's mean in the transistor run
   within about 1 mV over a 10 MHz beat, but the boost current itself lags the
   detector's settled current by several ns on both edges, before the gate's
   RC: the detector's 84 um drain behind its cascode, which the mirror-node
   step leaves out.
3. The bias bench gained a second step, drawn from the detector's drain
   (detector_drain, now labelled in the layout), whose path holds the detector
   and its cascode too: 12.0 ns at tt, 9.5 ns at ff_hot, 13.0 ns at ss_hot,
   10.7 ns at ss_cold and 10.0 ns at ff_cold (``signoff sim signoff/pa.toml
   bias``, extracted core). The model's state takes this time constant. The
   model then reads within 0.39 dB at 10 MHz at tt and 0.31 dB at ff_hot in
   band 5, and 0.38 and 0.37 dB in band 8, and within 0.42 dB at 4 MHz
   (working tree before commit 9f2017b; the CI run's figures are below).

The single pole is a compromise: with 12 ns the model is 0.14 to 0.17 dB
pessimistic at 4 MHz at tt and 0.45 dB optimistic at 10 MHz, because the path
holds two poles of similar size. A scratch sweep of tau alone on the tt table
in band 8 read the 4 and 10 MHz products against the transistors at 0.21 and
1.01 dB (7.3 ns), 0.02 and 0.50 dB (11 ns) and 0.15 and 0.27 dB (13 ns).

The envelope_tau row still measures from the mirror node, as it always has. The
whole path from the detector's drain reads 9.5 to 13.0 ns, over the plan's
10 ns budget for the envelope path at tt and at the slow corners. The budget
was meant to keep a slow ramp's tables good for a 4 MHz two-tone, which the
state now does, so no circuit was changed for it.

Speed of the model runner
-------------------------

Icarus takes about 32 us a sample for the model with its state (about 12 us of
that is the runner's own loop and file work), measured on 262144 samples. A
bisection in the table and three trigonometric calls a sample cost little of
it; a coarse index on the amplitude replaced the bisection anyway. The same
runner compiled with Verilator 5.046 ran, but its ``$sscanf`` returns -1
instead of the count matched when a line has fewer fields than the format, so
the table and stimulus parsers would have needed a second form, and it was not
taken further. The uplink record is therefore 4096 chips (32768 samples at
8 samples a chip) rather than 8192, and the ACLR sweep sends eight powers to
each model run. The tone-drive search for the two-tone targets went from 40
bisection steps to a bracketed secant search on the drive in dB, which meets
1e-5 dB of tone power in a handful of model runs.

Transistor two-tones in the model bench
---------------------------------------

The twotone bench ran its own ramp and three 1.2 us transistor two-tones at
4 MHz about the model's drive, at tt only. Its ramp repeated the model bench's,
so the transistor two-tones moved into the model bench, which runs them at
every corner in both bands beside its boost grid:

- one run a spacing (4 and 10 MHz), each fitting its last two beat periods
  after 200 ns of settling (0.7 and 0.4 us);
- the drive for the target tone comes from the ramp's table alone, so the runs
  start with the grid. They land within 0.03 dB of the target (11.17 against
  11.18 dBm at tt in band 8), and a run more than 0.1 dB from it is an error;
- the model is then read at the transistors' own tone power, and the
  difference is taken there. The transistors' figure at the target is read
  with the model's slope over the few hundredths of a dB between;
- the halves of each fit, one beat period each, agree within 0.0003 dB on the
  tones and 0.006 dB on IMD3 at tt and ff_hot.

The 4 MHz run took 40 s of one core and the 10 MHz run 25 s at tt. The old
three-run form at tt gave the twotone row 0.26 dB in CI 3bcd4af; the new form
at tt reads the transistors at -30.48 dBc, as the old one did in CI 3bcd4af.

ACLR on the model
-----------------

The model bench reads ACLR on the model at every corner in both bands. The
uplink is ``pameas::wcdma_uplink`` with seed 1, 4096 chips at 8 samples a chip:
the 12.2 kbps reference channel's DPDCH and DPCCH on their OVSF codes with
beta_c 8/15 and beta_d 15/15, HPSK scrambling, root-raised cosine at 0.22
applied in the frequency domain, so the record is periodic and its filter has
no truncation floor. The bits and the long code's number are seeded, and the
channel's field structure, coding and power control are left out. The record's
peak-to-average ratio is 3.38 dB. Across seeds 1 to 12 the worse ACLR1 through
a fixed cubic spreads by 0.065 dB (standard deviation) at 4096 chips and
0.042 dB at 8192, and seeds 1 and 2 repeat within 0.2 dB (tests/aclr.test).

Each model run takes eight powers, each led in by the record's own last 64
samples (2 us, many time constants), so the state is periodic over the record
read. The sweep starts 10 dB under input P1dB, 5 dB lower at a time while
ACLR1 there is within 5 dB of -40 dBc, and stops when ACLR1 passes -33 dBc or
the uplink's peaks would leave the table. Below the table's first row (the
ramp's -21 dBm start) the model is linear, so the first points can read the
-200 dBc floor. At ff_cold ACLR1 stays under -33 dBc up to the table's end,
4 dB past input P1dB less the peak factor, and that figure is printed as a
bound (aclr33_reached = 0).

The planted fault low_main_current first failed as an error rather than on
its row: with the main stage deeper in class AB, ACLR1 read -44.4 dBc at the
sweep's first point, not 5 dB clear of -40 dBc, and the bench stopped before
the imd3 row's figure counted. The sweep now steps its start down instead. The
same fault also left 3.7 % of the 4 MHz two-tone unexplained by the fit, over
its 3 % limit: the fifth and sixth harmonic zones, which the fit now takes with
the first eight (0.6 % left, IMD3 moved under 0.003 dB).

Model at ff_cold
----------------

At ff_cold the model reads the two-tones 1.7 dB better than the transistors
at 4 MHz and 1.8 dB at 10 MHz (-28.3 against -26.7 dBc at 4 MHz in band 5,
``signoff sim signoff/pa.toml model --corner ff_cold`` before commit 1efda8e),
though the boost there is small (5 uA at P1dB) and the two spacings differ by
only 0.2 dB on the transistors. The error is the table's span, not the state:
input P1dB at ff_cold is -15.9 dBm, only 5 dB above the ramp's -21 dBm start,
and two tones each 6 dB below output P1dB spend much of each beat below it,
where the model holds the first row's gain and the PA's soft compression (see
"Soft compression at ff_cold") still acts. The memoryless model had the same
span, so its ff_cold IMD3 (-28.5 dBc in CI 3bcd4af) was optimistic too. No
row holds the model at ff_cold. A ramp that starts lower for the model bench
would cover it, at about 2.5 us of small-signal ramp a run, and is not built.
With XM1 at l = 0.17, input P1dB at ff_cold is -13.5 dBm, 7.5 dB above the
ramp's start, and in CI 28a5b99 the model reads 0.37 dB better than the
transistors at 4 MHz and 0.79 dB at 10 MHz in band 5 (0.11 and 0.52 dB in
band 8).

Compression at ff and -40 C
---------------------------

The ramp's compression reference was the mean gain over its first dB after the
-21 dBm hold. At ff_cold the PA was already compressing there: S21 read
33.47 dB, the ramp's reference 32.55 dB, so the 15.73 dBm that CI 1efda8e gave
as ff_cold's P1dB was close to the 1.9 dB compression point. The ramp now holds
-40 dBm for the whole carrier cycles in 100 ns before the -21 dBm hold, reads
the reference over the second half of that hold and compares it with S21 from
an AC run of the same deck (rows ramp_reference and ramp_reference_band8,
0.05 dB). That S21 equals the sparam bench's gain_db to the fourth decimal at
every corner in both bands in CI 28a5b99, and the hold's gain lies within
0.011 dB of it. Against that reference the circuit of commit 2593687 gave 12.52 dBm
at ff_cold in band 5 and 12.45 dBm in band 8, and 10.99 and 10.94 dBm at ff,
-40 C with low passives at 1.98/3.0 V and 1.62/3.0 V, the crossings that
``make crossings`` now runs beside ff_cold (``signoff sim`` of the ramp, every
drawn cell extracted).

A stepped drive at ff_cold (a scratch deck under signoff's settings, with 0 V
sources in the extracted stack) showed where the gain went. From -40 to -20 dBm
input the main gate's swing and its mean stayed linear, while XM1's fundamental
drain current over its gate voltage fell 0.87 dB, and XM2's and XM4's currents
followed XM1's. XM1's drain (n1) swings 2.2 times its gate, in antiphase. At
l = 0.15 the kit's nfet_01v8 at ff and -40 C has an output conductance three
times that at tt (0.25 against 0.082 mS a 5 um finger at Vgs 0.86 V and Vds
0.7 V, from DC sweeps of one finger), and it grows with Vgs. Driving one
finger's DC characteristic along vgs = Vg0 + a cos, vds = Vd0 - 2.21 a cos
gives -0.74 dB at a = 0.128 V at ff_cold's 78 uA a finger and Vds 0.98 V,
against +0.07 dB at tt. The same output conductance puts the quiescent current
25 % over the mirror's at ff_cold, because the replica sits at Vds = Vgs.

Each lever was tried on copies of the project with the schematics and merged
extractions edited to the new sizes, not redrawn (``signoff sim`` of the ramp
in band 5, P1dB in dBm, imd3_est_dbc at tt in dBc):

.. list-table::
   :header-rows: 1

   * - Change
     - tt
     - ss_hot
     - ff_hot
     - ff_cold
     - ff, -40 C, 1.98/3.0 V
     - imd3_est tt
   * - none
     - 16.99
     - 15.48
     - 14.75
     - 12.52
     - 10.99
     - -30.72
   * - main mirror 72 to 56 fingers
     - 17.91
     -
     -
     - 13.22
     -
     - -27.96
   * - XC2 2.4 to 3.2 pF
     - 17.07
     -
     -
     - 12.90
     -
     - -30.44
   * - XM1 and replica at l = 0.18
     - 16.12
     - 14.40
     - 14.49
     - 17.10
     - 14.93
     - -31.93
   * - l = 0.18, XM1 240 fingers, mirror 60
     - 16.72
     - 15.07
     - 15.00
     - 17.79
     - 15.61
     - -30.88
   * - l = 0.18, XM1 240 fingers, mirror 72
     - 16.09
     - 14.50
     - 14.46
     - 16.90
     - 14.99
     - -31.44
   * - XM1 and replica at l = 0.17
     - 16.49
     - 14.60
     - 15.14
     - 17.27
     - 15.32
     - -31.45

A lower current and a stiffer XM2 gate act on the cause only weakly, and the
first costs IMD3 at tt. A longer XM1 cuts the output conductance at ff and
-40 C to a quarter (0.065 mS at l = 0.17 in the same sweep), and with it the
compression and the mirror error, while its expansion at tt grows. It also
lowers the current that XM1 can swing at ss_hot. We kept l = 0.17 with 200
fingers: l = 0.18 left ss_hot 0.1 dB under the 14.5 dBm aim, and 240 fingers
would have lengthened the drawn row by a fifth. The replica follows XM1 to
l = 0.17. The generator keeps the 0.48 um finger pitch up to l = 0.17, so the
drawn row, the stack and the bias keep their footprint (DRC, LVS and extraction
clean, ``signoff run signoff/core.toml --only drc,lvs,pex``).

In CI 28a5b99 output P1dB is 17.27 dBm at ff_cold in band 5 and 17.49 dBm in
band 8, and 14.59 dBm at least over the five corners (ss_hot, band 5), against
12.52 and 12.45 dBm at ff_cold and 15.48 dBm at ss_hot before. At tt the
longer XM1 costs 0.5 dB of P1dB (16.48 dBm) and 2.3 points of PAE (35.5 %),
and gives 0.8 dB more IMD3 margin on the model (-31.12 dBc in band 5,
-30.95 dBc in band 8, against -30.35 and -30.04). The main stage draws
12.19 mA at tt and 13.54 mA at ff_cold (``signoff sim signoff/pa.toml
quiescent --corner ff_cold`` at commit 28a5b99), where it drew 15.66 mA
before, so the mirror error there falls from 25 to 11 %. The crossings at ff,
-40 C and 3.0 V read 15.32 dBm at least.

Corner crossings with XM1 at l = 0.17
-------------------------------------

``make crossings`` at commit d60f7a9 ran the sparam and ramp benches at the
eight crossings in both bands, and the bias and quiescent benches once, every
drawn cell extracted. P1dB is read against the -40 dBm reference:

.. list-table::
   :header-rows: 1

   * - Crossing
     - P1dB, band 5 / 8
     - Peak Vds
     - AM-PM
     - Gain, band 5 / 8
     - Quiescent power
   * - ff, 85 C, 1.98/3.6 V
     - 17.90 / 18.30 dBm
     - 1.61 V
     - 1.94 deg
     - 27.31 / 27.00 dB
     - 86.2 mW
   * - ss, 85 C, 1.98/3.6 V
     - 16.90 / 17.04 dBm
     - 1.60 V
     - 0.61 deg
     - 27.25 / 26.96 dB
     - 76.3 mW
   * - ss, -40 C, 1.98/3.6 V
     - 17.18 / 17.28 dBm
     - 1.70 V
     - 1.28 deg
     - 30.07 / 29.72 dB
     - 73.8 mW
   * - ff, -40 C, high passives, 1.98/3.6 V
     - 17.23 / 17.31 dBm
     - 1.59 V
     - 1.62 deg
     - 32.07 / 31.67 dB
     - 85.0 mW
   * - ss, 85 C, low passives, 1.62/3.0 V
     - 16.56 / 16.86 dBm
     - 1.57 V
     - 2.77 deg
     - 25.32 / 25.05 dB
     - 55.6 mW
   * - ff, -40 C, low passives, 1.62/3.0 V
     - 15.51 / 15.72 dBm
     - 1.33 V
     - 0.83 deg
     - 28.11 / 27.73 dB
     - 55.6 mW
   * - ff, -40 C, low passives, 1.98/3.0 V
     - 15.32 / 15.43 dBm
     - 1.32 V
     - 0.22 deg
     - 30.90 / 30.51 dB
     - 72.3 mW
   * - ff, -40 C, low passives, 1.62/3.6 V
     - 17.56 / 18.00 dBm
     - 1.53 V
     - 0.51 deg
     - 29.02 / 28.64 dB
     - 68.0 mW

Peak Vds and AM-PM are the worse of the two bands. Every figure that a locked
or project row judges at the five corners is inside its limit at the
crossings too: flatness 0.28 dB at most, S11 at the centres -15.5 dB or
better, the drive ratio's difference 0.11 dB at most, K at least 110 and B1
positive, the slowest bias node 41.6 ns, the envelope path 8.6 ns, the
replica's ripple 4.13 % and the driver gate's shift 0.34 mV at most, and every
junction reverse-biased (-0.089 V at worst, ff at -40 C with high passives).
The lowest P1dB, 15.32 dBm at ff, -40 C, 1.98/3.0 V, was 10.99 dBm before XM1
was lengthened.

Boost grid at -40 C
-------------------

With XM1 at l = 0.17 the model bench stopped at ss_cold in both bands and at
ff_cold in band 5 (``signoff run signoff/pa.toml`` at commit da59f8a's
circuit). At ss_cold the settled boost at P1dB is -1.35 uA in band 5 and
-0.89 uA in band 8: the detector is nearly off at -40 C, and the mirror's
copy of the standing current and its return differ by that much under drive.
The boost levels, 0, 1 and 1.5 times that figure, then fell, and the table
was refused. At ff_cold the ramp now spans only 11.5 dB, so the held drive
12 dB under its end lay below its start, and the next one already carried more
boost than the check of the no-boost level allows.

Fix: the levels span at least 2 uA (0.7 mV on the main gate), and every held
drive but the lowest is raised to 0.5 dB above the ramp's start where it would
lie below it, which happens at ff_cold alone. Moving the second held drive to
11 dB under the ramp's end for every corner was tried first and lost ff_hot's
check instead (``make spacing``). ``signoff sim`` of the model bench at ss_cold
and ff_cold in both bands then gave model_gain at most 0.017 dB and
model_phase at most 0.004 deg.

Linearizer after the main device's change
-----------------------------------------

The longer XM1 moved pa_nolin's AM-PM at tt from 0.52 to 0.41 deg, its phase
now falling 0.32 deg from -20 dBm to P1dB, while MP with 64 fingers still
pushes the phase up 0.10 deg, and the stretch row ampm_halved fell from 2.03
to 1.59 (``signoff run signoff/pa.toml`` at commit da59f8a's circuit). Three
finger counts at tt (the linearizer bench, the finger count changed in the
schematic and the merged extraction):

.. list-table::
   :header-rows: 1

   * - MP fingers
     - Phase shift with MP
     - AM-PM with MP
     - AM-PM without
     - ampm_ratio
   * - 56
     - -0.02 deg
     - 0.24 deg
     - 0.41 deg
     - 1.68
   * - 60
     - +0.03 deg
     - 0.23 deg
     - 0.41 deg
     - 1.79
   * - 64
     - +0.10 deg
     - 0.26 deg
     - 0.41 deg
     - 1.59

As in "Linearizer set last", what is left with MP is the bend of the curve
inside the span, 0.23 to 0.26 deg, which no finger count removes, and the
three differ by less than the 0.07 deg that the simulator's phase noise
spreads AM-PM between builds. MP keeps its 64 fingers and its layout, and the
stretch row stays missed. With exactly 50 uA into IREF in place of the
benches' source (its 1 Mohm left out, ``signoff sim`` of the linearizer bench
at tt at commit da59f8a) the PA reads 0.35 deg with MP and 0.34 deg without,
a ratio of 0.96. The ramp bench with that source (tt and ff_hot in both bands)
reads S21 0.2 dB lower at tt (27.49 against 27.69 dB in band 5), P1dB 16.65
and 15.32 dBm at tt and ff_hot in band 5, and AM-PM 0.35 and 0.80 deg at tt
and 1.93 and 2.84 deg at ff_hot in bands 5 and 8.
