.subckt pa_match_in RFIN G VSS series_length=0.6 block_width=50 inductance=18.5n pad_width=2

* SERIES ARM
XRS RFIN a VSS sky130_fd_pr__res_high_po w=5.73 l={series_length} m=4 $ sets the real part seen at RFIN
XCB a b sky130_fd_pr__cap_mim_m3_1 w={block_width} l={block_width} $ DC block, part of the series resonance
L1 b c {inductance} $ resonates the gate node
R1 c d {2*5.25589e9*inductance/15} $ Q 15 loss
L2 c d {2*inductance/15} $ loss network
R0 d G 0.5 $ winding DC resistance

* GATE PADDING
XCS G VSS sky130_fd_pr__cap_mim_m3_1 w={pad_width} l={pad_width} $ stands in for the linearizer when it is left out

* WIRE LOADS
CWA a VSS 10f $ short hop
CWB b VSS 10f $ short hop
.ends pa_match_in
