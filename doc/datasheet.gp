# Datasheet curves. Called by make plots with ramps and sweeps (the signoff sim
# folders holding CORNER/ramp_curve.dat and CORNER/sparam.dat), output (a folder)
# and source (a line naming the run).

corners = "tt ss_hot ss_cold ff_cold ff_hot"
curve(corner) = sprintf("%s/%s/ramp_curve.dat", ramps, corner)
curve8(corner) = sprintf("%s/%s_f0_897500000.0/ramp_curve.dat", ramps, corner)
sweep(corner) = sprintf("%s/%s/sparam.dat", sweeps, corner)

set terminal pngcairo size 760,420 font "sans,9" noenhanced
set grid
set key bottom left
set style data lines
set bmargin 5
footer = source . "\ngnuplot, doc/datasheet.gp (make plots)"
set label 1 footer at screen 0.01, screen 0.035 font "sans,7"

# GAIN AGAINST OUTPUT POWER
set output output . "/gain.png"
set title "Gain against output power, every corner, band 5 solid and band 8 dashed"
set xlabel "Output power (dBm)"
set ylabel "Gain (dB)"
set key outside right
plot for [i = 1:5] curve(word(corners, i)) using 2:3 title word(corners, i) . " 836.5" lc i lw 1.5, \
     for [i = 1:5] curve8(word(corners, i)) using 2:3 title word(corners, i) . " 897.5" lc i dashtype 2 lw 1.5

# AM-PM AGAINST OUTPUT POWER
# Each corner's phase is taken against its own first row.
set output output . "/ampm.png"
set title "Output phase against output power, every corner, band 5 solid and band 8 dashed"
set ylabel "Phase change from -21 dBm input (deg)"
set key outside right
do for [corner in corners] {
    stats curve(corner) using 4 every ::0::0 name "first_" . corner nooutput
    stats curve8(corner) using 4 every ::0::0 name "first8_" . corner nooutput
}
plot for [i = 1:5] curve(word(corners, i)) using 2:($4 - value("first_" . word(corners, i) . "_min")) \
         title word(corners, i) . " 836.5" lc i lw 1.5, \
     for [i = 1:5] curve8(word(corners, i)) using 2:($4 - value("first8_" . word(corners, i) . "_min")) \
         title word(corners, i) . " 897.5" lc i dashtype 2 lw 1.5

# PAE AGAINST OUTPUT POWER
set output output . "/pae.png"
set title "PAE against output power, tt"
set ylabel "PAE (%)"
set key top left
plot curve("tt") using 2:5 title "tt 836.5 MHz" lc 1 lw 1.5, curve8("tt") using 2:5 title "tt 897.5 MHz" lc 1 dashtype 2 lw 1.5

# S21 AND S11
set output output . "/sparam.png"
set title "S21 and S11, every corner, 50 MHz to 6 GHz"
set xlabel "Frequency (GHz)"
set ylabel "dB"
set logscale x
set xrange [0.05:6]
set key outside right
plot for [i = 1:5] sweep(word(corners, i)) using ($1 / 1e9):2 title "S21 " . word(corners, i) lc i lw 1.5, \
     for [i = 1:5] sweep(word(corners, i)) using ($1 / 1e9):4 title "S11 " . word(corners, i) lc i dashtype 2 lw 1.5

# S21 AND S11 OVER BOTH BANDS
# Band 5 and band 8 uplinks shaded.
set output output . "/sparam_bands.png"
set title "S21 and S11 over band 5 and band 8, every corner"
set xlabel "Frequency (MHz)"
unset logscale x
set xrange [700:1050]
set key outside right
bands(corner) = sprintf("%s/%s/sparam_bands.dat", sweeps, corner)
set object 1 rect from 824, graph 0 to 849, graph 1 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set object 2 rect from 880, graph 0 to 915, graph 1 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set label 2 "band 5" at 836.5, graph 0.97 center font "sans,8"
set label 3 "band 8" at 897.5, graph 0.97 center font "sans,8"
plot for [i = 1:5] bands(word(corners, i)) using ($1 / 1e6):2 title "S21 " . word(corners, i) lc i lw 1.5, \
     for [i = 1:5] bands(word(corners, i)) using ($1 / 1e6):4 title "S11 " . word(corners, i) lc i dashtype 2 lw 1.5
