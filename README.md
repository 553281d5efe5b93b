# digstack

digstack is a transmit power amplifier IP for a sub-GHz cellular transceiver. It is a two-stage stacked-FET PA in SKY130 at 836.5 MHz. A two-stack nfet_01v8 driver on the 1.8 V supply feeds a four-stack nfet_01v8 main stage on the 3.3 V supply, and a PMOS linearizer at the driver gate pre-distorts the phase for both stages. A replica current-mirror bias, fed from a 50 uA reference, sets both common-source devices, and res_high_po ladders set the stack gates. The interstage and output matches and the linearizer inductor are lumped with a Q of 15 and are not drawn.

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

Every block is a hand-written SPICE subcircuit in `cells/`. The driver, linearizer and bias are drawn in Magic from the kit's device generators (`layout/`), and every bench simulates them from their extracted layouts. The main stage, the matches and the linearizer inductor stay schematic. A real-number SystemVerilog complex-envelope model (`model/`) takes its AM-AM and AM-PM tables from a ramp on the transistors at each corner, and carries the two-tone IMD3. The datasheet is `doc/datasheet.rst`.

## Results

The figures below come from one whole `bash .ci/run` in a clean clone of commit 0c12d14, which ran `signoff run` on signoff/pa.toml and signoff/core.toml. Every pa row simulates the driver, linearizer and bias from their merged extractions (capacitance only) and the main stage, matches and linearizer inductor from their schematics. The worst corner is the worst of tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | tt | Worst corner | State |
|---|---|---|---|---|
| gain (S21 at 836.5 MHz) | at least 18 dB | 27.2 dB | 26.2 dB (ss_hot) | met |
| gain_mismatch (16 samples, tt) | at least 18 dB | 26.1 dB (least sample) | | met |
| p1db | at least 14 dBm | 16.38 dBm | 14.68 dBm (ss_hot) | met |
| vds_peak | at most 2.0 V | 1.42 V | 1.53 V (ss_cold) | met |
| junction (largest forward voltage) | at most 0.1 V | -0.16 V | -0.13 V (ss_cold) | met |
| ampm (-20 dBm to P1dB) | at most 6 deg | 0.92 deg | 1.03 deg (ss_hot) | met |
| stability_k (50 MHz to 6 GHz) | above 1 | 139 | 99 (ff_cold) | met |
| stability_b1 | above 0 | 0.0098 | 0.0098 (ss_cold) | met |
| function (gain 1 us after PD falls) | at least 18 dB | 27.0 dB | 26.1 dB (ss_hot) | met |
| pae at P1dB | at least 30 % | 35.4 % | | met |
| quiescent_power | at most 100 mW | 64.8 mW | | met |
| imd3, model_gain, model_phase | | | | model not built, pending |
| s11 (stretch) | at most -10 dB | -10.01 dB | | met, printed |
| ampm_halved (stretch) | at least 2 | 0.37 | | missed, printed |
| gain_ceiling (own row) | at most 35 dB | 27.2 dB | 32.2 dB (ff_cold) | met |
| bias_tau (own row) | at most 50 ns | 33.5 ns | 42.3 ns (ss_hot) | met |
| gate_shift (own row) | at most 10 mV | 0.27 mV | 0.27 mV (tt) | met |
| quiescent_mismatch (own row, 8 samples, tt) | at most 100 mW | 72.8 mW (largest sample) | | met |
| core: function, drawn core extracted | at least 18 dB | 27.0 dB | 26.1 dB (ss_hot) | met |

signoff/core.toml also passes DRC (KLayout and Magic), LVS and extraction of the three drawn cells, and its planted layout fault (a main-mirror finger left out) fails LVS as it should. The verdicts were SIGNOFF PASS for core and SIGNOFF OPEN for pa. The CI run took 26 minutes on 8 cores, with 135 minutes of CPU.

The drawn core against its schematic at tt, both from single `signoff sim signoff/pa.toml BENCH --corner tt` runs of the same design (the schematic run with the layout keys taken out):

| Figure | Schematic | Extracted core |
|---|---|---|
| function gain_db | 27.8 dB | 27.0 dB |
| ramp p1db_dbm | 16.37 dBm | 16.38 dBm |
| ramp gain_small_db | 28.0 dB | 27.2 dB |
| ramp pae_pct | 35.3 % | 35.4 % |
| ramp imd3_est_dbc | -31.0 dBc | -30.9 dBc |

The extracted figures in this table are those of the CI run. The ramp also prints figures that no row holds. At tt: input P1dB -9.8 dBm, each stacked device's minimum Vds at P1dB (0.19, 0.20, 0.16 and 0.17 V), peak MP Vsg 1.29 V, and imd3_est_dbc -30.9 dBc (-30.7 at ss_hot, -30.9 at ss_cold, -28.5 at ff_cold). That last figure is an estimate from the ramp's own AM-AM and AM-PM tables, not a two-tone run. The quiescent bench prints each stage's current (12.0 mA main, 12.4 mA driver at tt) and VLIN, and the function bench the wake-up of each bias node after a real power-down (260 ns at worst, MP's gate). The corner crossings outside CI are in doc/design_notes.rst, and three of them miss P1dB (see `signoff/pending`).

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
| `benches/` | ngspice decks (sparam, bias, ramp, quiescent, function) and their Tcl post scripts, the linearizer comparison, a Tcl command that runs two ramps side by side, and the model bench, a Tcl command that runs a ramp, a constant drive and the model |
| `model/` | the complex-envelope model, the runner that the model bench drives, and its self-checking testbench |
| `tcl/pameas/` | the measurement package: raw-file reader, per-cycle fundamental, P1dB, AM-PM, PAE, worst pick, gate mean shift, wake-up time, two-tone IMD3 from AM-AM and AM-PM tables, settled gain and phase, phase wrap, tone extraction and the model's table and sample files |
| `tests/` | tcltest cases for the measurement and the model, the model's known, truncated and garbled tables in `tests/cases/model/`, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (pa, of kind models, and core, of kind analog), the locked limits and the pending list |
| `corners/` | the configuration of the corner crossings that `make crossings` runs |
| `doc/` | the datasheet, the design review, the design notes, and `plots/`, the datasheet's pictures made by `make plots` |
