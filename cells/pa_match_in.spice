.subckt pa_match_in RFIN G VSS shunt_width=34 series_length=0.5 series_count=17 block_width=100 inductance=9.7n pad_width=2

* SHUNT ARM
XCSH RFIN VSS sky130_fd_pr__cap_mim_m3_1 w={shunt_width} l={shunt_width} $ 2.3 pF, with L1 an L-section that lifts the lossy gate's 30 ohm to 50 ohm

* SERIES ARM
XRS RFIN a VSS sky130_fd_pr__res_high_po w=5.73 l={series_length} m={series_count} $ 6.0 ohm, mostly the contact heads, sets the driver gain
XCB a b sky130_fd_pr__cap_mim_m3_1 w={block_width} l={block_width} $ 20 pF DC block, large so the arm's reactance moves little from band to band
L1 b c {inductance} $ cancels the gate node's capacitance and adds the step-up reactance
R1 c d {2*5.25589e9*inductance/15} $ Q 15 loss
L2 c d {2*inductance/15} $ loss network
R0 d G 0.5 $ winding DC resistance

* GATE PADDING
XCS G VSS sky130_fd_pr__cap_mim_m3_1 w={pad_width} l={pad_width} $ stands in for the linearizer when it is left out

* WIRE LOADS
CWA a VSS 10f $ short hop
CWB b VSS 10f $ short hop
.ends pa_match_in
