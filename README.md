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

"CI d158ac0" is a whole `bash .ci/run` in a clean clone of commit d158ac0, with an empty HOME and a copy of the shared folder beside it, on 8 cores. It took 35.1 minutes and 150.2 minutes of CPU (8,942 s user, 68 s system): 0.2 minutes over the 150 CPU minutes aimed at and 5 minutes over the 30 minutes (see below). `make test` gave 113 passed, 0 failed. signoff/core.toml ended in SIGNOFF PASS: DRC, LVS and extraction of the drawn driver, linearizer and bias, the function row at all five corners on the drawn core, and its layout fault (a main-mirror finger left out) failing LVS. signoff/pa.toml ended in SIGNOFF PASS: all 24 spec items at all five corners, and its three planted faults each failing their row. The figures simulate the driver, linearizer and bias from their merged extractions (capacitance only); the main stage, the envelope bias, the matches and the linearizer inductor are schematics (their layouts stand in signoff/pending). The datasheet (`doc/datasheet.rst`) has every corner's figure from the same run. A whole run of commit e9f410c, which changes only the README, the docs and the pending list, ended the same way with the same figures (pd_vds differing in the sixth digit) in 36.9 minutes and 148.1 minutes of CPU (8,821 s user, 66 s system).

| Row | Limit | Worst corner's figure (CI d158ac0) |
|---|---|---|
| gain (S21 at 836.5 MHz) | at least 18 dB | 22.90 dB at ff_hot; 27.49 dB at tt |
| gain_ceiling (own row) | at most 35 dB | 32.55 dB at ff_cold |
| stability_k, stability_b1 | above 1, above 0 | K 82.3 at ff_cold; B1 0.0097 at ss_cold |
| p1db | at least 14 dBm | 14.15 dBm at ff_hot; 16.87 dBm at tt |
| vds_peak | at most 2.0 V | 1.51 V at ss_cold |
| junction | at most 0.1 V | -0.13 V at ss_cold |
| ampm | at most 6 deg | 1.33 deg at ff_hot; 0.78 deg at tt |
| pae (tt) | at least 30 % | 37.1 % |
| function, function_typical | at least 18 dB | 22.53 dB at ff_hot; 27.29 dB at tt (also on the drawn core, signoff/core.toml) |
| quiescent_power (tt) | at most 100 mW | 66.6 mW; 72.5 mW in the worst of 8 mismatch samples |
| gain_mismatch (tt, 16 samples) | at least 18 dB | 26.52 dB |
| model_gain, model_phase | at most 0.5 dB, 1.5 deg | 0.008 dB at ff_hot, 0.017 deg at ss_cold |
| imd3 (tt, two tones on the model) | at most -30 dBc | -30.80 dBc |
| twotone (own row, tt) | at most 1 dB | 0.30 dB (transistors -30.50 dBc, model -30.80 dBc) |
| bias_tau (own row) | at most 50 ns | 42.4 ns at ss_hot |
| envelope_tau (own row) | at most 10 ns | 7.9 ns at ss_hot |
| gate_shift (own row) | at most 10 mV | 0.20 mV at ff_hot |
| replica_ripple (own row) | at most 5 % | 4.41 % at ff_cold, 4.22 % at ff_hot |
| pd_current (own row, tt) | at most 10 uA | 5.10 uA (6.51 uA at ff_cold, printed) |
| pd_vds (own row) | at most 2.0 V | 0.99 V at ff_cold |
| s11 (stretch, tt) | at most -10 dB | -9.995 dB, missed, printed |
| ampm_halved (stretch, tt) | at least 2 | 0.14, missed, printed |

The planted faults in that run: the missing gate-damping resistor read above the 35 dB gain ceiling at ff_cold, the 48-finger main mirror failed the imd3 row, and the missing power-down hold ladder failed pd_vds. `make crossings` at commit 16cf335 (design notes, "Corner crossings with the envelope bias") meets every row at the five corner crossings.

Cost. The whole run is longer than aimed at. In it the pa sign-off took 22 minutes for its benches and 11 minutes for its faults, nearly all of them the 48-finger mirror's model bench (its own ramp runs past a higher P1dB); the core took 9 minutes with the tests and the layout. From the run folders' times (one thread a ngspice run), the ramp bench took 42 minutes over its five corners, the model bench 45 (its own ramp and a constant drive at each), the linearizer comparison two side-by-side runs of 8 minutes, the twotone bench 11 minutes with three runs side by side for part of it, and the function benches of pa and core 15 minutes over their ten runs. A ramp on 20 ps steps halves the ramp's cost, but against 10 ps it moved P1dB by 0.013 dB at tt and 0.058 dB at ff_hot, where the margin is 0.15 dB; the plan keeps a longer step only where P1dB moves less than 0.05 dB, so the ramps keep 10 ps (design notes, "Slower transients in the second phase"). The cost stands as an open item in signoff/pending.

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

`bash .ci/run` does all four, as CI does, after installing the distribution packages it uses (tcl, make, iverilog), and then prints the open items. `make ramp` runs the compression ramp at the typical corner alone, and `make crossings` runs the benches at the corner crossings that CI leaves out (about 12 minutes on 8 cores at commit 16cf335). `make plots` makes the datasheet's pictures in `doc/plots/`: the drawn cells with KLayout (`$PYTHON_EXE` must have the klayout module), and the curves with gnuplot (Debian's gnuplot-nox) from a `signoff sim` of the ramp and sparam benches at every corner (the five ramps run side by side, 6 to 10 minutes each in CI d158ac0), or with `RUN=` from the ramp and sparam folders of a whole run, as the committed curves were made from CI d158ac0.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `pa` and `pa_nolin` |
| `layout/` | one Magic Tcl script a drawn cell, the merged extraction and the picture script |
| `benches/` | ngspice decks (sparam, bias, ramp, quiescent, function, pd) and their Tcl post scripts, the linearizer comparison, a Tcl command that runs two ramps side by side, the model bench, a Tcl command that runs a ramp, a constant drive and the model, and the twotone bench, which runs a ramp, the model and three transistor two-tones side by side (these three share the run procedures of `benches/envelope_runs.tcl`) |
| `model/` | the complex-envelope model, the runner that the model and twotone benches drive, and its self-checking testbench |
| `tcl/pameas/` | the measurement package: raw-file reader, per-cycle fundamental, P1dB, AM-PM, PAE, worst pick, gate mean shift, ripple ratio, ramp reach, wake-up time, two-tone IMD3 from AM-AM and AM-PM tables, settled gain and phase, phase wrap, tone extraction, the least-squares fit of two tones and their mixing products, and the model's table and sample files |
| `tests/` | tcltest cases for the measurement and the model, the model's known, truncated and garbled tables in `tests/cases/model/`, a deck of known two tones, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (pa, of kind models, and core, of kind analog), the locked limits and the pending list |
| `corners/` | the configuration of the corner crossings that `make crossings` runs |
| `doc/` | the datasheet, the design review, the design notes, and `plots/`, the datasheet's pictures made by `make plots` |
