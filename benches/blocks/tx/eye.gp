# Eye of the data line at the rx pad, two UI wide, from the tx bench's waves.
# Usage: gnuplot -e "waves='FILE'; phase=PS; from=PS; title_text='TEXT'; output='FILE'" eye.gp

if (!exists("waves") || !exists("phase") || !exists("from") || !exists("output")) {
    print "eye.gp: waves, phase, from and output must be given"
    exit status 2
}
if (!exists("title_text")) title_text = ""

set terminal pngcairo size 720,420 font ",10"
set output output
set title title_text
set xlabel "time in the eye (ps)"
set ylabel "rx pad voltage (V)"
set xrange [0:125]
set grid
set key outside right

fold(t) = t - 125*floor(t/125)
# Crossings sit at 31.25 ps and 93.75 ps, so the eye is centred at 62.5 ps.
shift = phase - 31.25
plot waves every ::1 using (($1*1e12 < from) ? NaN : fold($1*1e12 - shift)):3 with dots lc rgb "#1f77b4" title "rx pad"
