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

The design changed in this round (an envelope-following main bias, a real power-down, ramps that end past their own P1dB, a fifth corner, ff_hot, and a transistor two-tone bench), and no whole clean-clone run of the final commit was made in the session that changed it. The figures below are what was run, each with its source. "CI d40cea5" is a whole `bash .ci/run` in a clean clone of commit d40cea5, with an empty HOME: `make test` gave 113 passed, 0 failed, signoff/core.toml passed DRC, LVS, extraction and its layout fault, and its function row failed at tt and ss_cold, where the function bench passed its 30-minute limit (the cause, and the fix in commit 1ac1499, are in the design notes, "Slow function bench after the power-down change"). Its pa run was still going when this was written, and only the benches listed below had finished. "sim" is a single `signoff sim signoff/pa.toml BENCH --corner CORNER` run, with the commit or state named. Every pa figure simulates the driver, linearizer and bias from their merged extractions (capacitance only) unless it says schematic; the main stage, envelope bias, matches and linearizer inductor are schematics.

| Row | Limit | Figure | Source |
|---|---|---|---|
| gain (S21 at 836.5 MHz) | at least 18 dB | 27.47 dB at tt, 22.80 dB at ff_hot (worst), 32.49 dB at ff_cold | CI d40cea5, all five corners |
| stability_k, stability_b1 | above 1, above 0 | K at least 85.9 (ff_cold), B1 at least 0.0098 | CI d40cea5, all five corners |
| gain_ceiling (own row) | at most 35 dB | 32.49 dB (ff_cold) | CI d40cea5 |
| s11 (stretch) | at most -10 dB | -9.995 dB at tt, missed, printed | CI d40cea5 |
| function (gain 1 us after PD falls) | at least 18 dB | 26.25 (ss_hot), 30.48 (ff_cold), 22.37 dB (ff_hot); 27.31 (tt) and 27.80 dB (ss_cold) after the fix | CI d40cea5, core; sim at 1ac1499 for tt and ss_cold |
| p1db | at least 14 dBm | 15.09 dBm at ff_cold with the final detector; 14.66 dBm at ff_hot, 17.30 dBm at tt and 15.97 dBm at ss_cold with the first detector (design notes) | CI d40cea5 for ff_cold; sim, schematic for the others |
| ampm | at most 6 deg | 1.89 deg at ff_hot, 1.20 deg at tt, first detector | sim, schematic |
| vds_peak | at most 2.0 V | 1.38 V at ff_cold, final detector; 1.55 V at ss_cold, first detector | CI d40cea5 for ff_cold; sim, schematic |
| pae at P1dB | at least 30 % | 38.8 % at tt, first detector | sim, schematic |
| replica_ripple (own row) | at most 5 % | 4.42 % at ff_cold, final detector; 2.95 % at tt, 4.24 % at ff_hot, first detector | CI d40cea5 for ff_cold; sim, schematic |
| envelope_tau (own row) | at most 10 ns | 7.9 ns at ss_hot, the slowest corner | sim of the bias bench, schematic, final detector |
| model_gain, model_phase | at most 0.5 dB, 1.5 deg | 0.009 dB, 0.018 deg at tt | sim, schematic, final detector |
| imd3 (two tones on the model) | at most -30 dBc | -30.67 dBc at tt | sim, schematic, final detector |
| twotone (own row) | at most 1 dB | 0.51 dB at tt (transistors -30.05 dBc, model -30.56 dBc), first detector | sim, schematic |
| quiescent_power | at most 100 mW | 65.5 mW at tt | sim, schematic, first detector |
| pd_current (own row) | at most 10 uA | 5.10 uA at tt | sim at f3b0f1c, before the envelope bias; 5.19 uA with it (schematic) |
| pd_vds (own row) | at most 2.0 V | 0.99 V (ff_cold) | sim at f3b0f1c; 0.99 V with the envelope bias (schematic) |

"First detector" is the envelope bias as it stood before the last change to its detector (a 0.6 V threshold offset, 24 fingers and no cascode), which boosted tt more than the final one; the final detector's ramps were started in CI d40cea5 and were not finished when this was written. The mismatch rows (gain_mismatch, quiescent_mismatch), the linearizer comparison and the ramps at every corner of the final design were not run outside that CI run. Of the planted faults, the gate-damping slip read 40.9 dB at ff_cold against the 35 dB ceiling and the power-down ladder slip 2.13 to 3.22 V against 2.0 V (sims on patched copies); the main-mirror layout slip failed LVS in CI d40cea5; the 48-finger main mirror was not run against the imd3 row with the envelope bias.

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
