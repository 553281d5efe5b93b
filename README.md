# digstack

digstack is a transmit power amplifier IP for a sub-GHz cellular transceiver. It is a two-stage stacked-FET PA in SKY130 for the band 5 uplink (824 to 849 MHz, centre 836.5 MHz) and the band 8 uplink (880 to 915 MHz, centre 897.5 MHz), on one tuning with no band switch. A two-stack nfet_01v8 driver on the 1.8 V supply feeds a four-stack nfet_01v8 main stage on the 3.3 V supply, and a PMOS linearizer at the driver gate pre-distorts the phase for both stages. A replica current-mirror bias, fed from a 50 uA reference, sets both common-source devices, and res_high_po ladders set the stack gates. An envelope detector on the driver drain raises the main CS gate's bias with the drive, most at ff and 85 C, where the fixed bias lacks expansion. In power-down every branch but the reference diode is off, and a high-value ladder holds the stack. The interstage and output matches and the linearizer inductor are lumped with a Q of 15 and are not drawn.

```
             VDD (1.8 V)                VDD                    VDDPA (3.3 V)
              |                          |                        |
RFIN --[match_in]--+--[driver 2-stack]--[match_inter]--[main 4-stack]--[match_out]-- RFOUT
                   |     ^      ^                       ^   ^  ^  ^
              [linearizer]  VGD1   VGDC                VGM1 VGM2..VGM4
                   | LIN  ^VLIN  \                       /
                  LP -- VDD       +--- [bias: replicas, ladders] ---+
                                          ^ IREF      ^ PD
```

Every block is a hand-written SPICE subcircuit in `cells/`. The main stage, driver, linearizer, bias and envelope bias (`pa_envbias`) are drawn in Magic from the kit's device generators (`layout/`), with drawing helpers shared in `layout/draw.tcl`, and every bench simulates them from their extracted layouts. The matches and the linearizer inductor stay schematic. A real-number SystemVerilog complex-envelope model (`model/`) carries the envelope boost as a first-order state and reads AM-AM and AM-PM tables at the amplitude and the boost, made at each corner and band from a ramp and a boost grid on the transistors. It carries the two-tone IMD3 and the W-CDMA ACLR. The datasheet is `doc/datasheet.rst`.

## Drawn core

The five drawn cells, rendered by `make plots` from the GDS that `make layout` draws: the main stage (33,419 um2), driver (11,183 um2), linearizer (22,555 um2), bias (24,810 um2) and envelope bias (6,084 um2).

![main stage](doc/plots/pa_main.png)
![driver](doc/plots/pa_driver.png)
![linearizer](doc/plots/pa_linearizer.png)
![bias](doc/plots/pa_bias.png)
![envelope bias](doc/plots/pa_envbias.png)

## Results

"CI 28a5b99" is a whole `bash .ci/run` in a clean clone of commit 28a5b99, with an empty HOME and a copy of the shared folder beside it, on 8 cores with nothing else running. It took 25.8 minutes and 144.4 minutes of CPU (8,603 s user, 63 s system), inside the 30 minutes and 150 CPU minutes aimed at. `make test` gave 171 passed, 0 failed. signoff/core.toml ended in SIGNOFF PASS: DRC, LVS and extraction of all five drawn cells, the function row at all five corners on the drawn core, and its two layout faults (a main-mirror finger left out of the bias, and a stacked device's p-well tied to VSS in the main stage) each failing LVS. signoff/pa.toml ended in SIGNOFF PASS: all 47 spec items at all five corners in both bands, and its four planted faults each failing their row. The figures simulate the main stage, driver, linearizer, bias and envelope bias from their merged extractions (capacitance only); only the matches and the linearizer inductor are schematics. The datasheet (`doc/datasheet.rst`) has every corner's figure from the same run.

Every bench feeds IREF from the same source (`benches/supplies.spice`): 50 uA from VDD with 1 Mohm across it, which puts 51.13 uA into the pin at tt, where the reference diode sits at 0.673 V (the quiescent bench's operating point in this run). Every figure here is taken with that source. With exactly 50 uA into the pin, S21 at tt reads 0.2 dB lower (design notes, "Linearizer after the main device's change").

Rows ending in _band8 hold at 897.5 MHz, the others at 836.5 MHz. The rows from gain_ceiling down are the project's own; the rest are the specification's. signoff/core.toml's function row, on the drawn core, read the same figures as pa's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain | at least 18 dB | 27.69 | 25.52 | 27.92 | 31.79 | 24.23 |
| p1db | at least 14 dBm | 16.48 | 14.59 | 15.55 | 17.27 | 15.14 |
| vds_peak | at most 2.0 V | 1.492 | 1.398 | 1.548 | 1.486 | 1.240 |
| junction | at most 0.1 V | -0.137 | -0.170 | -0.119 | -0.115 | -0.169 |
| ampm | at most 6 deg | 0.26 | 0.40 | 0.37 | 0.82 | 1.67 |
| stability_k | at least 1.0 | 200.3 | 402.1 | 364.4 | 106.1 | 171.2 |
| stability_b1 | at least 0 | 0.0088 | 0.0088 | 0.0087 | 0.0088 | 0.0089 |
| function | at least 18 dB | 27.45 | 25.26 | 27.56 | 31.06 | 24.29 |
| model_gain | at most 0.5 dB | 0.0111 | 0.0114 | 0.0057 | 0.0130 | 0.0005 |
| model_phase | at most 1.5 deg | 0.0019 | 0.0007 | 0.0042 | 0.0028 | 0.0042 |
| function_typical | at least 18 dB | 27.45 |   |   |   |   |
| pae | at least 30 % | 35.5 |   |   |   |   |
| quiescent_power | at most 100 mW | 66.3 |   |   |   |   |
| imd3 | at most -30 dBc | -31.12 |   |   |   |   |
| gain_mismatch | at least 18 dB | 26.05 (worst of 16 samples) |   |   |   |   |
| gain_band8 | at least 18 dB | 27.41 | 25.23 | 27.57 | 31.40 | 23.92 |
| p1db_band8 | at least 14 dBm | 16.65 | 14.66 | 15.64 | 17.49 | 15.40 |
| vds_peak_band8 | at most 2.0 V | 1.478 | 1.376 | 1.526 | 1.487 | 1.254 |
| junction_band8 | at most 0.1 V | -0.140 | -0.175 | -0.122 | -0.116 | -0.161 |
| ampm_band8 | at most 6 deg | 0.53 | 0.65 | 0.33 | 0.52 | 2.47 |
| stability_k_band8 | at least 1.0 | 200.3 | 402.1 | 364.4 | 106.1 | 171.2 |
| stability_b1_band8 | at least 0 | 0.0088 | 0.0088 | 0.0087 | 0.0088 | 0.0089 |
| model_gain_band8 | at most 0.5 dB | 0.0132 | 0.0131 | 0.0066 | 0.0167 | 0.0021 |
| model_phase_band8 | at most 1.5 deg | 0.0023 | 0.0031 | 0.0034 | 0.0010 | 0.0178 |
| pae_band8 | at least 30 % | 35.9 |   |   |   |   |
| imd3_band8 | at most -30 dBc | -30.95 |   |   |   |   |
| ampm_halved (stretch) | at least 2 | 1.59 |   |   |   |   |
| s11 (stretch) | at most -10 dB | -17.93 |   |   |   |   |
| gain_ceiling | at most 35 dB | 27.69 | 25.52 | 27.92 | 31.79 | 24.23 |
| gain_ceiling_band8 | at most 35 dB | 27.41 | 25.23 | 27.57 | 31.40 | 23.92 |
| ramp_reference | at most 0.05 dB | 0.006 | 0.006 | 0.007 | 0.010 | 0.005 |
| ramp_reference_band8 | at most 0.05 dB | 0.007 | 0.008 | 0.010 | 0.011 | 0.006 |
| gain_flatness | at most 0.5 dB | 0.12 | 0.12 | 0.13 | 0.16 | 0.14 |
| gain_flatness_band8 | at most 0.5 dB | 0.17 | 0.18 | 0.24 | 0.23 | 0.17 |
| s11_centres | at most -13 dB | -17.93 |   |   |   |   |
| drive_ratio | at most 0.2 dB | 0.078 | 0.015 | 0.041 | 0.094 | 0.111 |
| bias_tau | at most 50 ns | 33.1 | 41.9 | 39.1 | 24.4 | 28.6 |
| gate_shift | at most 10 mV | 0.09 | 0.04 | 0.02 | 0.07 | 0.32 |
| replica_ripple | at most 5 % | 2.7 | 1.8 | 1.9 | 4.1 | 3.9 |
| envelope_tau | at most 10 ns | 7.4 | 8.8 | 8.3 | 6.2 | 7.2 |
| quiescent_mismatch | at most 100 mW | 71.0 (worst of 8 samples) |   |   |   |   |
| twotone | at most 1 dB | 0.06 |   |   |   |   |
| twotone_10mhz | at most 1 dB | 0.41 |   |   |   |   |
| twotone_10mhz_hot | at most 1 dB |   |   |   |   | 0.22 |
| twotone_10mhz_band8 | at most 1 dB | 0.44 |   |   |   | 0.27 |
| pd_current | at most 10 uA | 5.10 |   |   |   |   |
| pd_vds | at most 2.0 V | 0.925 | 0.920 | 0.900 | 0.990 | 0.937 |
| wake_vds | at most 2.0 V | 1.35 | 1.25 | 1.33 | 1.47 | 1.32 |
| wake_vgd | at most 2.0 V | 1.20 | 1.17 | 1.14 | 1.24 | 1.18 |

Output P1dB is at least 14.59 dBm at every corner in both bands (ss_hot, band 5), inside the project's aim of 14.5 dBm, with every cell drawn and extracted. It is read against the small-signal gain of a -40 dBm hold ahead of the ramp, which rows ramp_reference and ramp_reference_band8 hold to the deck's own S21. The main CS device and its replica are drawn at l = 0.17 um, because at l = 0.15 the stage compressed from about -32 dBm input at ff and -40 C (design notes, "Compression at ff and -40 C"). The wake-up leaves every driver and stacked device under 1.47 V of Vds and 1.24 V from gate to drain (rows wake_vds and wake_vgd).

The stretch row ampm_halved is missed: the PA without the linearizer reads 0.41 deg of AM-PM at tt against 0.26 deg with it, a ratio of 1.59, and with exactly 50 uA into IREF the ratio is 0.96 (0.34 deg without, 0.35 deg with, a `signoff sim` of the linearizer bench on the circuit that CI 28a5b99 ran, with the source's 1 Mohm left out). Three finger counts of MP left it between 1.59 and 1.79 (design notes, "Linearizer after the main device's change").

The complex-envelope model carries the envelope boost as a state, with its time constant from the detector's drain (9.5 to 13.1 ns) and tables at three forced boost levels. It holds two-tones on the transistors within 0.44 dB at 10 MHz spacing at tt and ff_hot in both bands (rows twotone_10mhz, twotone_10mhz_hot, twotone_10mhz_band8) and within 0.06 dB at 4 MHz at tt (row twotone). The model's IMD3 at tt reads -31.12 dBc in band 5 and -30.95 dBc in band 8; the transistors read -31.17 and -31.03 dBc. On the transistors, 10 MHz spacing reads -30.08 dBc at tt in band 5 and -29.66 dBc in band 8, where the project's aim is -30 dBc. W-CDMA ACLR on the model reaches -40 dBc at 14.19 dBm and -33 dBc at 15.67 dBm at tt in band 5 (2.3 and 0.8 dB under P1dB); the datasheet has every corner.

The planted faults in that run: the missing gate-damping resistor read 35.33 dB at ff_cold, above the 35 dB gain ceiling; the 48-finger main mirror read -24.84 dBc on the imd3 row; the missing power-down hold ladder read 3.22 V on pd_vds at ff_hot; and the boost state with no time constant read 1.34 dB on twotone_10mhz. `make crossings` runs the shortest benches at the eight corner crossings in both bands (design notes, "Corner crossings with XM1 at l = 0.17").

Cost. In CI 28a5b99 the pa benches took 17.1 minutes and their faults 7.0 minutes, and core's benches and faults 1.1 minutes after a 0.9-minute DRC, LVS and extraction.

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| RFIN | input | 50 ohm | RF input, 824 to 849 and 880 to 915 MHz |
| RFOUT | output | 50 ohm | RF output |
| VDDPA | supply | 3.0 to 3.6 V | main stage through the output feed inductor, main-stage gate ladder |
| VDD | supply | 1.62 to 1.98 V | driver through the interstage feed inductor, bias, linearizer |
| VSS | ground | | common ground and substrate |
| IREF | input | 50 uA into the pin | bias reference current; the figures here are taken from a 50 uA source with 1 Mohm across it from VDD, 51.13 uA into the pin at tt |
| PD | input | 1.8 V CMOS | power-down when high |

## Running it

The project needs ngspice, Magic, Icarus Verilog (`iverilog -g2012`), Tcl 8.6 with tcltest, make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. On a fresh machine with those tools:

```
make test                       # the measurement package's and the model's tests
make layout                     # GDS and merged extractions of the drawn core, under build/
signoff run signoff/pa.toml     # every bench at every corner, held to the specification
signoff run signoff/core.toml   # DRC, LVS and extraction of the drawn core, and the PA around it
```

`bash .ci/run` does all four, as CI does, after installing the distribution packages it uses (tcl, make, iverilog), and then prints the open items. `make ramp` runs the compression ramp at the typical corner alone, `make spacing` runs the model bench at tt and ff_hot in both bands with a 1 MHz two-tone beside its 4 and 10 MHz ones, and `make crossings` runs the benches at the corner crossings that CI leaves out, the carrier's benches in both bands. `make plots` makes the datasheet's pictures in `doc/plots/`: the drawn cells with KLayout (`$PYTHON_EXE` must have the klayout module), and the curves with gnuplot (Debian's gnuplot-nox) from a `signoff sim` of the ramp and sparam benches at every corner (ten ramps, both bands at every corner, side by side), or with `RUN=` from the ramp and sparam folders of a whole run. `make model-plots` writes the datasheet's ACLR table (`doc/aclr.rst`) and its ACLR and tone-spacing curves from the model bench's folders of a whole run (`MODEL_RUN=`) and of a `make spacing` run.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `pa` and `pa_nolin` |
| `layout/` | one Magic Tcl script a drawn cell, the drawing helpers they share, the merged extraction and the picture script |
| `benches/` | ngspice decks (sparam, bias, ramp, quiescent, function, pd) and their Tcl post scripts, the carrier that the post scripts read (`benches/carrier.tcl`, 836.5 MHz unless a row sets f0), the linearizer comparison, a Tcl command that runs two ramps side by side, and the model bench, a Tcl command that runs a ramp, then the boost grid, the envelope steps, a constant drive and transistor two-tones at 4 and 10 MHz side by side, builds the model's table from them and reads the model against the transistors and its W-CDMA ACLR (both share the run procedures of `benches/envelope_runs.tcl`) |
| `model/` | the complex-envelope model with the envelope boost as a state, the runner that the model bench drives, and its self-checking testbench |
| `tcl/pameas/` | the measurement package: raw-file reader, per-cycle fundamental, P1dB, AM-PM, PAE, worst pick, gate mean shift, ripple ratio, ramp reach, wake-up time, extreme from a time on, two-tone IMD3 from AM-AM and AM-PM tables, settled gain and phase, phase wrap, tone extraction, the least-squares fit of two tones and their mixing products, the model's table and sample files, the boost grid's table, the FFT, the root-raised-cosine channel filter, ACLR and its reach on a power grid, and a 3GPP W-CDMA uplink generator (12.2 kbps reference channel, HPSK) |
| `tests/` | tcltest cases for the measurement, the model, its boost state, the W-CDMA generator and ACLR, the model's known, state, truncated and garbled tables in `tests/cases/model/`, a deck of known two tones, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (pa, of kind models, and core, of kind analog), the locked limits and the pending list |
| `corners/` | the configuration of the corner crossings that `make crossings` runs |
| `doc/` | the datasheet, the design review, the design notes, and `plots/`, the datasheet's pictures made by `make plots` |
