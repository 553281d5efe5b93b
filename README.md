# digstack

digstack is a transmit power amplifier IP for a sub-GHz cellular transceiver. It is a two-stage stacked-FET PA in SKY130 at 836.5 MHz. A two-stack nfet_01v8 driver on the 1.8 V supply feeds a four-stack nfet_01v8 main stage on the 3.3 V supply, and a PMOS linearizer at the driver gate pre-distorts the phase for both stages. A replica current-mirror bias, fed from a 50 uA reference, sets both common-source devices, and res_high_po ladders set the stack gates. An envelope detector on the driver drain raises the main CS gate's bias with the drive, most at ff and 85 C, where the fixed bias lacks expansion. In power-down every branch but the reference diode is off, and a high-value ladder holds the stack. The interstage and output matches and the linearizer inductor are lumped with a Q of 15 and are not drawn.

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

Every block is a hand-written SPICE subcircuit in `cells/`. The driver, linearizer and bias are drawn in Magic from the kit's device generators (`layout/`), and every bench simulates them from their extracted layouts. The main stage, the envelope bias (`pa_envbias`), the matches and the linearizer inductor stay schematic. A real-number SystemVerilog complex-envelope model (`model/`) takes its AM-AM and AM-PM tables from a ramp on the transistors at each corner, and carries the two-tone IMD3. The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from one whole `bash .ci/run` in a clean clone of commit 51adf75, which ran `signoff run` on signoff/pa.toml and signoff/core.toml. Every pa row simulates the driver, linearizer and bias from their merged extractions (capacitance only) and the main stage, matches and linearizer inductor from their schematics. The model rows run the complex-envelope model in Icarus on tables made at that corner from the same netlists. The worst corner is the worst of tt, ss_hot, ss_cold and ff_cold. `doc/datasheet.rst` gives every corner of the same run.

| Row | Limit | tt | Worst corner | State |
|---|---|---|---|---|
| gain (S21 at 836.5 MHz) | at least 18 dB | 27.24 dB | 26.23 dB (ss_hot) | met |
| gain_mismatch (16 samples, tt) | at least 18 dB | 26.11 dB (least sample) | | met |
| p1db | at least 14 dBm | 16.40 dBm | 14.69 dBm (ss_hot) | met |
| vds_peak | at most 2.0 V | 1.42 V | 1.53 V (ss_cold) | met |
| junction (largest forward voltage) | at most 0.1 V | -0.16 V | -0.13 V (ss_cold) | met |
| ampm (-20 dBm to P1dB) | at most 6 deg | 0.90 deg | 1.02 deg (ss_hot) | met |
| stability_k (50 MHz to 6 GHz) | above 1 | 139 | 99 (ff_cold) | met |
| stability_b1 | above 0 | 0.0098 | 0.0098 (ss_cold) | met |
| function (gain 1 us after PD falls) | at least 18 dB | 27.04 dB | 26.05 dB (ss_hot) | met |
| model_gain (model against a constant drive 3 dB below input P1dB) | at most 0.5 dB | 0.005 dB | 0.016 dB (ss_cold) | met |
| model_phase | at most 1.5 deg | 0.04 deg | 0.06 deg (ss_cold) | met |
| pae at P1dB | at least 30 % | 35.5 % | | met |
| quiescent_power | at most 100 mW | 64.8 mW | | met |
| imd3 (two tones on the model) | at most -30 dBc | -30.96 dBc | | met |
| s11 (stretch) | at most -10 dB | -10.01 dB | | met, printed |
| ampm_halved (stretch) | at least 2 | 0.40 | | missed, printed |
| gain_ceiling (own row) | at most 35 dB | 27.24 dB | 32.18 dB (ff_cold) | met |
| bias_tau (own row) | at most 50 ns | 33.5 ns | 42.3 ns (ss_hot) | met |
| gate_shift (own row) | at most 10 mV | 0.26 mV | 0.26 mV (tt) | met |
| quiescent_mismatch (own row, 8 samples, tt) | at most 100 mW | 72.8 mW (largest sample) | | met |
| core: function, drawn core extracted | at least 18 dB | 27.04 dB | 26.05 dB (ss_hot) | met |

signoff/core.toml also passes DRC (KLayout and Magic), LVS and extraction of the three drawn cells, and its planted layout fault (a main-mirror finger left out) fails LVS as it should. In signoff/pa.toml the missing gate-damping resistor fails gain_ceiling (42.96 dB at ff_cold), and a main mirror of 16 fingers fails imd3 (-28.84 dBc). Both configurations ended in SIGNOFF PASS. The CI run took 28 minutes on 8 cores, with 116 minutes of CPU, and `make test` reported 75 passed, 0 failed. A second whole run, of commit a17f9f3, which moves the model bench's error arithmetic into the measurement package and adds its tests, ended the same way (79 passed, 0 failed, SIGNOFF PASS for both) in 29 minutes and 118 minutes of CPU. Its figures differ from those above by at most 0.017 dB in P1dB, 0.014 deg in AM-PM and 0.06 % in PAE, the spread between two builds of the layout, and its model and IMD3 figures are the same to the last digit.

The model bench's two-tone IMD3 and the ramp bench's estimate from its own tables agree: -30.96 and -30.81 dBc at tt, -30.63 and -30.62 at ss_hot, -30.78 and -30.94 at ss_cold, -28.61 and -28.55 at ff_cold. The benches also print figures that no row holds. At tt: input P1dB -9.78 dBm, each stacked device's minimum Vds at P1dB (0.19, 0.20, 0.16 and 0.17 V), and peak MP Vsg 1.29 V. The quiescent bench prints each stage's current (12.0 mA main, 12.4 mA driver at tt) and VLIN, and the function bench the wake-up of each bias node after a real power-down (316 ns at worst, MP's gate at ss_hot). The corner crossings outside CI are in doc/design_notes.rst, and three of them miss P1dB (see `signoff/pending`).

The drawn core against its schematic at tt, from single `signoff sim signoff/pa.toml BENCH --corner tt` runs of the design as it stood at commit 0c12d14 (the schematic run with the layout keys taken out, the extracted figures from that commit's CI run). The circuits and layout have not changed since.

| Figure | Schematic | Extracted core |
|---|---|---|
| function gain_db | 27.8 dB | 27.0 dB |
| ramp p1db_dbm | 16.37 dBm | 16.38 dBm |
| ramp gain_small_db | 28.0 dB | 27.2 dB |
| ramp pae_pct | 35.3 % | 35.4 % |
| ramp imd3_est_dbc | -31.0 dBc | -30.9 dBc |

## Ports

| Pin | Direction | Range | Function |
|---|---|---|---|
| RFIN | input | 50 ohm | RF input, 836.5 MHz |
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

`bash .ci/run` does all four, as CI does, after installing the distribution packages it uses (tcl, make, iverilog), and then prints the open items. `make ramp` runs the compression ramp at the typical corner alone, and `make crossings` runs the benches at the corner crossings that CI leaves out (about 25 minutes on 8 cores). `make plots` makes the datasheet's pictures in `doc/plots/`: the drawn cells with KLayout (`$PYTHON_EXE` must have the klayout module), and the curves with gnuplot (Debian's gnuplot-nox) from a `signoff sim` of the ramp and sparam benches at every corner, about 15 minutes on 8 cores.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `pa` and `pa_nolin` |
| `layout/` | one Magic Tcl script a drawn cell, the merged extraction and the picture script |
| `benches/` | ngspice decks (sparam, bias, ramp, quiescent, function, pd) and their Tcl post scripts, the linearizer comparison, a Tcl command that runs two ramps side by side, the model bench, a Tcl command that runs a ramp, a constant drive and the model, and the twotone bench, which runs a ramp, the model and three transistor two-tones side by side (the last two share `benches/envelope_runs.tcl`) |
| `model/` | the complex-envelope model, the runner that the model and twotone benches drive, and its self-checking testbench |
| `tcl/pameas/` | the measurement package: raw-file reader, per-cycle fundamental, P1dB, AM-PM, PAE, worst pick, gate mean shift, ripple ratio, ramp reach, wake-up time, two-tone IMD3 from AM-AM and AM-PM tables, settled gain and phase, phase wrap, tone extraction, the least-squares fit of two tones and their mixing products, and the model's table and sample files |
| `tests/` | tcltest cases for the measurement and the model, the model's known, truncated and garbled tables in `tests/cases/model/`, a deck of known two tones, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (pa, of kind models, and core, of kind analog), the locked limits and the pending list |
| `corners/` | the configuration of the corner crossings that `make crossings` runs |
| `doc/` | the datasheet, the design review, the design notes, and `plots/`, the datasheet's pictures made by `make plots` |
