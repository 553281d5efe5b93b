# Datasheet curves. Called by make plots with ramps and sweeps (the signoff sim
# folders holding CORNER/ramp_curve.dat and CORNER/sparam.dat), output (a folder)
# and source (a line naming the run).

corners = "tt ss_hot ss_cold ff_cold ff_hot"
curve(corner) = sprintf("%s/%s/ramp_curve.dat", ramps, corner)
sweep(corner) = sprintf("%s/%s/sparam.dat", sweeps, corner)

set terminal pngcairo size 640,420 font "sans,9" noenhanced
set grid
set key bottom left
set style data lines
set bmargin 5
footer = source . "\ngnuplot, doc/datasheet.gp (make plots)"
set label 1 footer at screen 0.01, screen 0.035 font "sans,7"

# GAIN AGAINST OUTPUT POWER
set output output . "/gain.png"
set title "Gain against output power, every corner"
set xlabel "Output power (dBm)"
set ylabel "Gain (dB)"
set key bottom right
plot for [corner in corners] curve(corner) using 2:3 title corner lw 1.5

# AM-PM AGAINST OUTPUT POWER
# Each corner's phase is taken against its own first row.
set output output . "/ampm.png"
set title "Output phase against output power, every corner"
set ylabel "Phase change from -21 dBm input (deg)"
set key top left
do for [corner in corners] {
    stats curve(corner) using 4 every ::0::0 name "first_" . corner nooutput
}
plot for [corner in corners] curve(corner) using 2:($4 - value("first_" . corner . "_min")) title corner lw 1.5

# PAE AGAINST OUTPUT POWER
set output output . "/pae.png"
set title "PAE against output power, tt"
set ylabel "PAE (%)"
set key top left
plot curve("tt") using 2:5 title "tt" lw 1.5

# S21 AND S11
set output output . "/sparam.png"
set title "S21 and S11, every corner, 50 MHz to 6 GHz"
set xlabel "Frequency (GHz)"
set ylabel "dB"
set logscale x
set xrange [0.05:6]
set key bottom right
plot for [corner in corners] sweep(corner) using ($1 / 1e9):2 title "S21 " . corner lw 1.5, \
     for [corner in corners] sweep(corner) using ($1 / 1e9):4 title "S11 " . corner dashtype 2 lw 1.5
