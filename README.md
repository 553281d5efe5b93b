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

"CI 1efda8e" is a whole `bash .ci/run` in a clean clone of commit 1efda8e, with an empty HOME and a copy of the shared folder beside it, on 8 cores. It took 28.7 minutes and 156.9 minutes of CPU (9,348 s user, 69 s system); its first 1.5 minutes shared the machine with two leftover model runs. That is inside the 30 minutes aimed at but over the 150 CPU minutes, and the cost row stands in signoff/pending with these figures. `make test` gave 162 passed, 0 failed. signoff/core.toml ended in SIGNOFF PASS: DRC, LVS and extraction of all five drawn cells, the function row at all five corners on the drawn core, and its two layout faults (a main-mirror finger left out of the bias, and a stacked device's p-well tied to VSS in the main stage) each failing LVS. signoff/pa.toml ended in SIGNOFF PASS: all 45 spec items at all five corners in both bands, and its four planted faults each failing their row. The figures simulate the main stage, driver, linearizer, bias and envelope bias from their merged extractions (capacitance only); only the matches and the linearizer inductor are schematics. The datasheet (`doc/datasheet.rst`) has every corner's figure from the same run. The 0 V source that now reads the boost current moved a few ramp figures in their last digit against CI 3bcd4af.

Rows ending in _band8 hold at 897.5 MHz, the others at 836.5 MHz. The rows from gain_ceiling down are the project's own; the rest are the specification's. signoff/core.toml's function row, on the drawn core, read the same figures as pa's.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| gain | at least 18 dB | 27.54 | 25.57 | 27.53 | 33.47 | 23.54 |
| p1db | at least 14 dBm | 16.99 | 15.48 | 16.07 | 15.73 | 14.75 |
| vds_peak | at most 2.0 V | 1.545 | 1.474 | 1.597 | 1.396 | 1.229 |
| junction | at most 0.1 V | -0.132 | -0.162 | -0.116 | -0.142 | -0.184 |
| ampm | at most 6 deg | 0.25 | 0.40 | 0.42 | 0.34 | 1.76 |
| stability_k | at least 1.0 | 232.1 | 421.2 | 401.6 | 110.5 | 247.9 |
| stability_b1 | at least 0 | 0.0088 | 0.0088 | 0.0087 | 0.0088 | 0.0089 |
| function | at least 18 dB | 27.46 | 25.61 | 27.41 | 31.33 | 23.25 |
| model_gain | at most 0.5 dB | 0.0121 | 0.0100 | 0.0071 | 0.0065 | 0.0126 |
| model_phase | at most 1.5 deg | 0.0003 | 0.0031 | 0.0029 | 0.0026 | 0.0071 |
| function_typical | at least 18 dB | 27.46 |   |   |   |   |
| pae | at least 30 % | 37.8 |   |   |   |   |
| quiescent_power | at most 100 mW | 67.6 |   |   |   |   |
| imd3 | at most -30 dBc | -30.35 |   |   |   |   |
| gain_mismatch | at least 18 dB | 26.03 (worst of 16 samples) |   |   |   |   |
| gain_band8 | at least 18 dB | 27.24 | 25.26 | 27.15 | 33.08 | 23.21 |
| p1db_band8 | at least 14 dBm | 17.20 | 15.58 | 16.18 | 15.59 | 15.19 |
| vds_peak_band8 | at most 2.0 V | 1.536 | 1.453 | 1.575 | 1.378 | 1.248 |
| junction_band8 | at most 0.1 V | -0.133 | -0.167 | -0.118 | -0.151 | -0.175 |
| ampm_band8 | at most 6 deg | 0.60 | 0.73 | 0.43 | 0.24 | 2.64 |
| stability_k_band8 | at least 1.0 | 232.1 | 421.2 | 401.6 | 110.5 | 247.9 |
| stability_b1_band8 | at least 0 | 0.0088 | 0.0088 | 0.0087 | 0.0088 | 0.0089 |
| model_gain_band8 | at most 0.5 dB | 0.0148 | 0.0116 | 0.0040 | 0.0071 | 0.0072 |
| model_phase_band8 | at most 1.5 deg | 0.0087 | 0.0083 | 0.0004 | 0.0024 | 0.0207 |
| pae_band8 | at least 30 % | 38.3 |   |   |   |   |
| imd3_band8 | at most -30 dBc | -30.04 |   |   |   |   |
| ampm_halved (stretch) | at least 2 | 2.03 |   |   |   |   |
| s11 (stretch) | at most -10 dB | -17.95 |   |   |   |   |
| gain_ceiling | at most 35 dB | 27.54 | 25.57 | 27.53 | 33.47 | 23.54 |
| gain_ceiling_band8 | at most 35 dB | 27.24 | 25.26 | 27.15 | 33.08 | 23.21 |
| gain_flatness | at most 0.5 dB | 0.13 | 0.13 | 0.14 | 0.16 | 0.15 |
| gain_flatness_band8 | at most 0.5 dB | 0.18 | 0.20 | 0.26 | 0.23 | 0.18 |
| s11_centres | at most -13 dB | -17.95 |   |   |   |   |
| drive_ratio | at most 0.2 dB | 0.061 | 0.013 | 0.035 | 0.080 | 0.065 |
| bias_tau | at most 50 ns | 33.1 | 41.9 | 39.1 | 24.4 | 28.6 |
| gate_shift | at most 10 mV | 0.11 | 0.04 | 0.02 | 0.04 | 0.35 |
| replica_ripple | at most 5 % | 2.7 | 1.8 | 1.9 | 4.1 | 3.9 |
| envelope_tau | at most 10 ns | 7.3 | 8.7 | 8.3 | 6.0 | 7.1 |
| quiescent_mismatch | at most 100 mW | 74.3 (worst of 8 samples) |   |   |   |   |
| twotone | at most 1 dB | 0.13 |   |   |   |   |
| twotone_10mhz | at most 1 dB | 0.39 |    |    |    |    |
| twotone_10mhz_hot | at most 1 dB |    |    |    |    | 0.31 |
| twotone_10mhz_band8 | at most 1 dB | 0.38 |    |    |    | 0.37 |
| pd_current | at most 10 uA | 5.10 |   |   |   |   |
| pd_vds | at most 2.0 V | 0.900 | 0.900 | 0.900 | 0.990 | 0.900 |
| wake_vds | at most 2.0 V | 1.35 | 1.24 | 1.32 | 1.47 | 1.30 |
| wake_vgd | at most 2.0 V | 1.20 | 1.17 | 1.14 | 1.24 | 1.18 |

Output P1dB is at least 14.75 dBm at every corner in both bands (ff_hot, band 5), 0.25 dB past the project's aim of 14.5 dBm, with every cell drawn and extracted. The wake-up leaves every driver and stacked device under 1.47 V of Vds and 1.24 V from gate to drain (rows wake_vds and wake_vgd). The stretch row ampm_halved is met at 2.03.

The complex-envelope model now carries the envelope boost as a state, with its time constant from the detector's drain (9.5 to 13.0 ns) and tables at three forced boost levels. It holds two-tones on the transistors within 0.39 dB at 10 MHz spacing at tt and ff_hot in both bands (rows twotone_10mhz, twotone_10mhz_hot, twotone_10mhz_band8) and within 0.13 dB at 4 MHz at tt (row twotone). With the memory, the model's IMD3 at tt reads -30.35 dBc in band 5 and -30.04 dBc in band 8 (the memoryless model read -30.74 and -30.71); the transistors read -30.49 and -30.21 dBc. On the transistors, 10 MHz spacing reads -29.19 dBc at tt in band 5, short of the project's -30 dBc aim. W-CDMA ACLR on the model reaches -40 dBc at 14.47 dBm and -33 dBc at 15.77 dBm at tt in band 5 (2.5 and 1.2 dB under P1dB); the datasheet has every corner. At ff_cold the model reads two-tones 1.7 dB better than the transistors, because its table starts only 5 dB under input P1dB there (design notes, "Model at ff_cold").

The planted faults in that run: the missing gate-damping resistor read 37.04 dB at ff_cold, above the 35 dB gain ceiling; the 48-finger main mirror read -25.21 dBc on the imd3 row; the missing power-down hold ladder read 3.22 V on pd_vds at ff_hot; and the boost state with no time constant read 1.52 dB on twotone_10mhz. `make crossings` runs the shortest benches at the five corner crossings in both bands (design notes, "Corner crossings on the drawn core").

Cost. In CI 1efda8e the pa benches took 18.6 minutes and their faults 8.4 minutes. The model bench is the largest part: about 8 CPU minutes a corner and band, of which its ramp is 3.4.

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| RFIN | input | 50 ohm | RF input, 824 to 849 and 880 to 915 MHz |
| RFOUT | output | 50 ohm | RF output |
| VDDPA | supply | 3.0 to 3.6 V | main stage through the output feed inductor, main-stage gate ladder |
| VDD | supply | 1.62 to 1.98 V | driver through the interstage feed inductor, bias, linearizer |
| VSS | ground | | common ground and substrate |
| IREF | input | 50 uA into the pin | bias reference current |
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
