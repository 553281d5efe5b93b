.subckt pa RFIN RFOUT VDD VDDPA VSS IREF PD

* SIGNAL PATH
xin RFIN gd VSS pa_match_in
xdrv gd dd vgd1 vgdc VSS pa_driver
xlin gd lin vlin VSS pa_linearizer
xlp lin VDD pa_lp
xinter dd gm VDD VSS pa_match_inter
xmain gm dm vgm1 boost vgm2 vgm3 vgm4 main_return pa_main
vmain_return main_return VSS 0 $ stack return, read by the pd bench
xout dm RFOUT VDDPA VSS pa_match_out

* BIAS
xbias IREF PD VDD VDDPA VSS vgd1 vgdc vgm1 vgm2 vgm3 vgm4 vlin idet pa_bias
xenv dd boost_env idet IREF VDD VSS pa_envbias
vboost boost_env boost 0 $ boost current into the main gate's bias node, read by the model bench

* WIRE LOADS
* RF nets run about 100 um on metal 4 and 5, bias nets about 200 um on metal 2.
cwgd gd VSS 20f
cwdd dd VSS 20f
cwgm gm VSS 20f
cwdm dm VSS 30f
cwlin lin VSS 10f
cwin RFIN VSS 30f
cwout RFOUT VSS 30f
cwvgd1 vgd1 VSS 10f
cwvgdc vgdc VSS 10f
cwvgm1 vgm1 VSS 10f
cwvgm2 vgm2 VSS 10f
cwvgm3 vgm3 VSS 10f
cwvgm4 vgm4 VSS 10f
cwvlin vlin VSS 10f
cwidet idet VSS 10f
.ends pa
