# Usage: gnuplot -c doc/plots/plot_margin.gp RUN_DIR OUTPUT.png
# RUN_DIR holds margin_scan.table, bathtub.table and codes.figures from
# acaphi_model, and model.figures, the figures it printed.

# ARGUMENTS
if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/plot_margin.gp RUN_DIR OUTPUT.png"
    exit status 2
}
scan = ARG1 . "/margin_scan.table"
bathtub = ARG1 . "/bathtub.table"
codes = ARG1 . "/codes.figures"
figures = ARG1 . "/model.figures"
do for [file in scan . " " . bathtub . " " . codes . " " . figures] {
    if (system("test -r '" . file . "' && echo found") ne "found") {
        print "plot_margin.gp: " . file . " is missing"
        exit status 1
    }
}

# The columns are taken by number, so the headers must be exactly these
if (system("head -n 1 '" . scan . "'") ne "# code clean_margin_ui") {
    print "plot_margin.gp: " . scan . " does not start with # code clean_margin_ui"
    exit status 1
}
if (system("head -n 1 '" . bathtub . "'") ne "# offset_ui log10_rate0 log10_rate1 log10_rate2 log10_rate3") {
    print "plot_margin.gp: " . bathtub . " does not start with the bathtub header"
    exit status 1
}
# First data row with another field count or a non-number, empty when none
bad_row(file, fields) = system("awk -v fields=" . fields . " 'NR > 1 && (NF != fields || $0 !~ /^[-+0-9.eE \\t]+$/) { print NR; exit }' '" . file . "'")
do for [file in scan . " " . bathtub] {
    row = bad_row(file, file eq scan ? 2 : 5)
    if (row ne "") {
        print "plot_margin.gp: " . file . " line " . row . " is short, long or not numbers"
        exit status 1
    }
}
stats scan using 1:2 nooutput
if (STATS_records != 64) {
    print "plot_margin.gp: " . scan . " needs 64 codes of numbers"
    exit status 1
}
stats bathtub using 1:5 nooutput
if (STATS_records < 16) {
    print "plot_margin.gp: " . bathtub . " has fewer than 16 rows"
    exit status 1
}

# `name = value` lines; a missing name stops the plot. Values go through
# %e because gnuplot reads "1e-12" as 1 but "1.0e-12" right.
figure(file, name) = system("awk -v name=" . name . " '$1 == name && $2 == \"=\" { printf \"%.10e\\n\", $3; found = 1 } END { exit !found }' '" . file . "'")
names = "data_code margin_ui margin_target_rate margin_jitter_rms_ps margin_noise_rms_mv"
do for [name in names] {
    if (figure(name eq "data_code" ? codes : figures, name) eq "") {
        print "plot_margin.gp: no " . name . " in " . (name eq "data_code" ? codes : figures)
        exit status 1
    }
}
data_code = real(figure(codes, "data_code"))
margin_ui = real(figure(figures, "margin_ui"))
target_rate = real(figure(figures, "margin_target_rate"))
jitter_ps = real(figure(figures, "margin_jitter_rms_ps"))
noise_mv = real(figure(figures, "margin_noise_rms_mv"))
estimate = sprintf("margin_ui %.3f UI at code %d: an estimate at %.0e with %g ps rms jitter and %g mV rms noise", \
                   margin_ui, data_code, target_rate, jitter_ps, noise_mv)

# STYLE
# The gd terminal: pngcairo's full-colour file of this plot is near 70 kB
set terminal png size 720,600 font "sans,9" noenhanced
set output ARG2
set multiplot title "model on the tt table set of tests/cases/model/tt, margin scan and bathtub" font "sans,10"
set grid xtics ytics lc rgb "#dddddd"
set lmargin at screen 0.09
set rmargin at screen 0.96
set key top right box opaque samplen 2

# MARGIN SCAN
set tmargin at screen 0.93
set bmargin at screen 0.56
set xrange [0:63]
set xtics 0, 8, 64
set mxtics 2
set yrange [-0.2:1]
set xlabel "data code (16 codes = 1 UI)" offset 0, 0.5
set ylabel "margin (UI)"
set arrow 1 from data_code, graph 0 to data_code, graph 1 nohead dt 2 lc rgb "#aaaaaa"
set label 1 "trained data code" at data_code, graph 0.95 offset 0.5, 0 font "sans,8"
set label 2 estimate at screen 0.09, screen 0.49 font "sans,9"
plot scan using 1:2 with linespoints pt 7 ps 0.5 lw 1.2 lc rgb "#2471a3" title "clean margin, worst of the four data slicers", \
     "+" using (data_code):(margin_ui) every ::0::0 with points pt 9 ps 1.6 lc rgb "#c0392b" title "estimate at the trained code"

# BATHTUB
unset arrow 1
unset label 1
unset label 2
set tmargin at screen 0.45
set bmargin at screen 0.08
set xrange [-1:1]
set xtics -1, 0.25, 1
unset mxtics
set yrange [-16:0]
set ytics -16, 2, 0
set xlabel "sampling offset from the trained instant (UI)" offset 0, 0.5
set ylabel "log10 error rate"
set arrow 2 from graph 0, first log10(target_rate) to graph 1, first log10(target_rate) nohead dt 2 lc rgb "#aaaaaa"
set label 3 sprintf("%.0e", target_rate) at graph 0.01, first log10(target_rate) offset 0, 0.6 font "sans,8"
set key bottom right
plot for [slicer = 0:3] bathtub using 1:(column(2 + slicer)) with lines lw 1.2 title sprintf("data slicer %d", slicer)

unset multiplot
