# Datasheet curves of the model bench. Called by make model-plots with models
# (the model bench's folders of a run), spacing (the data file of a make spacing
# run), output (a folder), source and spacing_source (lines naming the runs).

set terminal pngcairo size 760,420 font "sans,9" noenhanced
set grid
set datafile separator ","
set style data linespoints
set bmargin 5

# ACLR AGAINST OUTPUT POWER
set output output . "/aclr.png"
set title "W-CDMA uplink ACLR on the model at tt, band 5 solid and band 8 dashed"
set xlabel "Output power through the channel filter (dBm)"
set ylabel "ACLR, worse side (dBc)"
set key outside right
set label 1 source . "\ngnuplot, doc/model.gp (make model-plots)" at screen 0.01, screen 0.035 font "sans,7"
set arrow 1 from graph 0, first -33 to graph 1, first -33 nohead dashtype 3 lc rgb "gray40"
set arrow 2 from graph 0, first -40 to graph 1, first -40 nohead dashtype 3 lc rgb "gray40"
plot models . "/tt/aclr.csv" every ::1 using 2:3 title "ACLR1 836.5" lc 1 pt 7 ps 0.4, \
     models . "/tt/aclr.csv" every ::1 using 2:4 title "ACLR2 836.5" lc 2 pt 7 ps 0.4, \
     models . "/tt_f0_897500000.0/aclr.csv" every ::1 using 2:3 title "ACLR1 897.5" lc 1 dashtype 2 pt 6 ps 0.4, \
     models . "/tt_f0_897500000.0/aclr.csv" every ::1 using 2:4 title "ACLR2 897.5" lc 2 dashtype 2 pt 6 ps 0.4
unset arrow 1
unset arrow 2

# IMD3 AGAINST TONE SPACING
# Drawn only when a make spacing run's data file is given.
if (exists("spacing")) {
    set datafile separator whitespace
    set output output . "/imd3_spacing.png"
    set title "Two-tone IMD3, each tone 6 dB below output P1dB, transistors solid and model dashed"
    set xlabel "Tone spacing (MHz)"
    set ylabel "IMD3, worse product (dBc)"
    set logscale x
    set xtics (1, 2, 4, 10)
    set label 1 spacing_source . "\ngnuplot, doc/model.gp (make model-plots)" at screen 0.01, screen 0.035 font "sans,7"
    plot spacing using 1:2 title "tt 836.5" lc 1 pt 7, spacing using 1:3 notitle lc 1 dashtype 2 pt 6, \
         spacing using 1:4 title "ff_hot 836.5" lc 2 pt 7, spacing using 1:5 notitle lc 2 dashtype 2 pt 6, \
         spacing using 1:6 title "tt 897.5" lc 3 pt 7, spacing using 1:7 notitle lc 3 dashtype 2 pt 6, \
         spacing using 1:8 title "ff_hot 897.5" lc 4 pt 7, spacing using 1:9 notitle lc 4 dashtype 2 pt 6
}
