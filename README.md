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

This is the first transistor cut. Every block is a hand-written SPICE subcircuit in `cells/`, simulated as a schematic. The layout, the complex-envelope model and the datasheet are not built yet (see `signoff/pending`).

## Results

FIGURES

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

The project needs ngspice, Tcl 8.6 with tcltest, make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every row of the specification. On a fresh machine with those tools:

```
make test                     # the measurement package's tests
signoff run signoff/pa.toml   # every bench at every corner, held to the specification
```

`bash .ci/run` does both, as CI does, after installing the distribution packages it uses (tcl, make), and then prints the open items. `make ramp` runs the compression ramp at the typical corner alone.

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a block, and the top levels `pa` and `pa_nolin` |
| `benches/` | ngspice decks (sparam, ramp, quiescent, function, linearizer) and their Tcl post scripts |
| `tcl/pameas/` | the measurement package: raw-file reader, per-cycle fundamental, P1dB, AM-PM, PAE, worst pick, two-tone IMD3 from AM-AM and AM-PM tables |
| `tests/` | tcltest cases for the measurement, planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review and the design notes |
