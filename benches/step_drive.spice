* SUPPLIES AND LOAD
vvdd VDD 0 {vdd}
vvddpa VDDPA 0 {vdd_pa}
vpd PD 0 0
rsource RFIN 0 50
rload RFOUT 0 50
