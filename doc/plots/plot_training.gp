# Usage: gnuplot -c doc/plots/plot_training.gp RUN_DIR OUTPUT.png
# RUN_DIR holds training.trace from acaphi_model --trace.

# ARGUMENTS
if (ARGC != 2) {
    print "usage: gnuplot -c doc/plots/plot_training.gp RUN_DIR OUTPUT.png"
    exit status 2
}
trace = ARG1 . "/training.trace"
if (system("test -r '" . trace . "' && echo found") ne "found") {
    print "plot_training.gp: " . trace . " is missing"
    exit status 1
}

# The columns are taken by number, so the header must be exactly this one
header = "# word state edge_code data_code deser_wphase trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 errors valid tracking"
if (system("head -n 1 '" . trace . "'") ne header) {
    print "plot_training.gp: " . trace . " does not start with the trace header"
    exit status 1
}
# First data row with another field count or a non-number, empty when none
bad_row(file, fields) = system("awk -v fields=" . fields . " 'NR > 1 && (NF != fields || $0 !~ /^[-+0-9.eE \\t]+$/) { print NR; exit }' '" . file . "'")
row = bad_row(trace, 16)
if (row ne "") {
    print "plot_training.gp: " . trace . " line " . row . " is short, long or not numbers"
    exit status 1
}
stats trace using 1:16 nooutput
if (STATS_records < 16) {
    print "plot_training.gp: " . trace . " has fewer than 16 rows"
    exit status 1
}
last_word = STATS_max_x

# First tracking word, for the marker
stats trace using ($16 == 1 ? $1 : NaN) nooutput
tracking_start = STATS_min

# STYLE
set terminal pngcairo size 760,640 font "sans,9"
set output ARG2
# Training and the first 512 words of tracking; the eight tracking records run on to last_word
shown_word = tracking_start + 512 < last_word ? tracking_start + 512 : last_word
set multiplot title sprintf("model on the tt table set of tests/cases/model/tt, training trace to word %d of %d", shown_word, last_word) font "sans,10"
set xrange [0:shown_word]
set grid xtics ytics lc rgb "#dddddd"
set key at screen 0.99, graph 1 top right vertical Left reverse samplen 2
set lmargin at screen 0.09
set rmargin at screen 0.80

# Codes wrap at 64 (one fixed-clock period, 4 UI); shown in -32..31 so acquisition does not jump
signed(code) = code >= 32 ? code - 64 : code
set arrow 1 from tracking_start, graph 0 to tracking_start, graph 1 nohead dt 2 lc rgb "#555555"
set label 1 "tracking" at tracking_start, graph 0.08 offset 0.5, 0 font "sans,8"

# CODES
set tmargin at screen 0.93
set bmargin at screen 0.64
set ylabel "interpolator code"
set format x ""
plot trace using 1:(signed($3)) with steps lw 1.2 lc rgb "#c0392b" title "edge code", \
     trace using 1:(signed($4)) with steps lw 1.2 lc rgb "#2471a3" title "data code"

# TRIMS AND SELECT
set tmargin at screen 0.61
set bmargin at screen 0.35
set ylabel "trim code, write phase"
set yrange [-1:32]
set ytics 0, 8, 32
# Equal trims overlap, so each is drawn thinner than the one before
plot for [slicer = 0:7] trace using 1:(column(6 + slicer)) with steps lw (4.5 - 0.5 * slicer) \
         title (slicer < 4 ? sprintf("trim%d data", slicer) : sprintf("trim%d edge", slicer)), \
     trace using 1:5 with steps lw 2 dt 2 lc rgb "black" title "deser wphase"

# STATES
set tmargin at screen 0.32
set bmargin at screen 0.08
set ylabel "training state"
set xlabel "RX word since reset"
set format x "%g"
set yrange [0.5:8.5]
set ytics ("start" 1, "bias" 2, "offset" 3, "acquire" 4, "scan" 5, "align" 6, "track" 7, "stopped" 8) font "sans,8"
plot trace using 1:2 with steps lw 1.5 lc rgb "#117a65" title "state"

unset multiplot
