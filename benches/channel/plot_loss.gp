# Channel loss and far-end crosstalk against frequency
# gnuplot -e "data='build/channel/test/channel_ac.txt'; out='doc/plots/channel_loss.png'" benches/channel/plot_loss.gp

if (!exists("data")) data = 'build/channel/test/channel_ac.txt'
if (!exists("out")) out = 'doc/plots/channel_loss.png'

set terminal pngcairo size 640,400 font ",10"
set output out

set xlabel "frequency (GHz)"
set ylabel "dB between 50 ohm ports"
set xrange [0:20]
set yrange [-60:0]
set grid
set key bottom left

# Columns of v(out) for a 1 V source behind 50 ohm: S21 = 2 V(out)
s21(re, im) = 20*log10(2*sqrt(re**2 + im**2))

set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2
set label "8 GHz" at 8.3, -4

plot data every ::2 using ($1/1e9):(s21($2, $3)) with lines lw 2 title "S21, line", \
     data every ::2 using ($1/1e9):(s21($4, $5)) with lines lw 2 title "S21, data line with pads", \
     data every ::2 using ($1/1e9):(s21($6, $7)) with lines lw 2 title "FEXT, neighbour 1", \
     data every ::2 using ($1/1e9):(s21($8, $9)) with lines lw 2 dashtype 2 title "FEXT, neighbour 2"
