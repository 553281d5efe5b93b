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

Every block is a hand-written SPICE subcircuit in `cells/`. The driver, linearizer and bias are drawn in Magic from the kit's device generators (`layout/`), and every bench simulates them from their extracted layouts. The main stage, the matches and the linearizer inductor stay schematic. The complex-envelope model and the datasheet are not built yet (see `signoff/pending`).

## Results

All figures come from the schematic, in one whole `signoff run signoff/pa.toml` in a clean clone of commit 8678b8f (2026-12-20). The worst corner is the worst of tt, ss_hot, ss_cold and ff_cold.

| Row | Limit | tt | Worst corner | State |
|---|---|---|---|---|
| gain (S21 at 836.5 MHz) | at least 18 dB | 27.5 dB | 26.4 dB (ss_hot) | met |
| gain_mismatch (16 samples, tt) | at least 18 dB | 26.7 dB (least sample) | | met |
| p1db | at least 14 dBm | 15.8 dBm | 12.9 dBm (ff_cold) | missed at ff_cold, pending |
| vds_peak | at most 2.0 V | 1.35 V | 1.39 V (ss_cold) | met |
| junction (largest forward voltage) | at most 0.1 V | -0.16 V | -0.13 V (ss_cold) | met |
| ampm (-20 dBm to P1dB) | at most 6 deg | 1.10 deg | 1.38 deg (ss_hot) | met |
| stability_k (50 MHz to 6 GHz) | above 1 | 87.6 | 57.3 (ss_hot) | met |
| stability_b1 | above 0 | 0.0099 | 0.0098 (ss_cold) | met |
| function (gain 1 us after PD falls) | at least 18 dB | 27.0 dB | 26.0 dB (ss_hot) | met |
| pae at P1dB | at least 30 % | 33.2 % | | met |
| quiescent_power | at most 100 mW | 64.9 mW | | met |
| imd3, model_gain, model_phase | | | | model not built, pending |
| s11 (stretch) | at most -10 dB | -9.9 dB | | missed, printed |
| ampm_halved (stretch) | at least 2 | 1.29 | | missed, printed |
| gain_ceiling (own row) | at most 35 dB | 27.5 dB | 32.5 dB (ff_cold) | met |
| bias_settling (own row) | at most 50 ns | 766 ns | 1009 ns (ss_cold) | missed, pending |

The ramp also prints figures that no row holds. At tt: input P1dB -10.6 dBm, peak MP Vsg 1.35 V, driver back-off at least 7.5 dB (the driver does not reach its own 1 dB point within the ramp, so this is a lower bound), and imd3_est_dbc -30.4 dBc. That last figure is an estimate from the ramp's own AM-AM and AM-PM tables, not a two-tone run. The quiescent bench gives the DC Vds of the stacked devices (0.82 V each in the main stack at tt), and the function bench the settling time of each gate bias node.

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

The project needs ngspice, Magic, Tcl 8.6 with tcltest, make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. On a fresh machine with those tools:

```
make test                       # the measurement package's tests
make layout                     # GDS and merged extractions of the drawn core, under build/
signoff run signoff/pa.toml     # every bench at every corner, held to the specification
signoff run signoff/core.toml   # DRC, LVS and extraction of the drawn core, and the PA around it
```

`bash .ci/run` does all four, as CI does, after installing the distribution packages it uses (tcl, make), and then prints the open items. `make ramp` runs the compression ramp at the typical corner alone, `make crossings` runs the benches at the corner crossings that CI leaves out (about 25 minutes on 8 cores), and `make plots` renders the pictures of the drawn cells in `doc/plots/` with KLayout (`$PYTHON_EXE` must have the klayout module).

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `pa` and `pa_nolin` |
| `layout/` | one Magic Tcl script a drawn cell, the merged extraction and the picture script |
| `benches/` | ngspice decks (sparam, bias, ramp, quiescent, function) and their Tcl post scripts, and the linearizer comparison, a Tcl command that runs two ramps side by side |
| `tcl/pameas/` | the measurement package: raw-file reader, per-cycle fundamental, P1dB, AM-PM, PAE, worst pick, gate mean shift, wake-up time, two-tone IMD3 from AM-AM and AM-PM tables |
| `tests/` | tcltest cases for the measurement, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configurations (pa, of kind models, and core, of kind analog), the locked limits and the pending list |
| `corners/` | the configuration of the corner crossings that `make crossings` runs |
| `doc/` | the design review, the design notes, and `plots/`, the pictures of the drawn cells made by `make plots` |
