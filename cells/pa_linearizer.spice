.subckt pa_linearizer G LIN VLIN VSS

* PMOS CAPACITOR
XMP LIN mpg LIN LIN sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 m=96 as=1.45 ad=1.45 ps=5.58 pd=5.58 $ 1.9 pF inverted, replica copies one finger

* COUPLING AND BIAS
XCP G mpg sky130_fd_pr__cap_mim_m3_1 w=165 l=165 $ 20 times the composite at the low capacitor corner
XRB mpg VLIN VSS sky130_fd_pr__res_high_po w=2 l=2 $ 0.5 kohm, five times the branch reactance

* WIRE LOADS
CWM mpg VSS 20f $ across the capacitor array
CWL LIN VSS 10f $ route to the inductor
CWV VLIN VSS 5f $ bias route
.ends pa_linearizer
