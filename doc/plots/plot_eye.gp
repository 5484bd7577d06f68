if (!exists("data")) data = 'build/signoff/acaphi.sim.lane/spec/lane/tt/eye_fold.txt'
if (!exists("out")) out = 'doc/plots/lane_eye_tt.png'
if (!exists("heading")) heading = 'rx_amp output in the lane, lane at tt, transistors'

set terminal png size 640,400 noenhanced
set output out

set title heading
set xlabel "time (ps)"
set ylabel "outp - outn (mV)"
set xrange [0:62.5]
set grid
set key off

plot data using 1:2 with lines lw 1 lc rgb "#1f5fa8"
