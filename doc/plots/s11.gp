load "doc/plots/common.gp"
set xlabel "RF frequency (MHz)"
set ylabel "S11 (dB)"
set xrange [400:1000]
set yrange [:-8]
set key top right
plot data using 1:2 with lines linewidth 2 title "tt", \
     data using 1:3 with lines linewidth 2 title "slow", \
     data using 1:4 with lines linewidth 2 title "fast", \
     -10 with lines dashtype 2 linecolor "black" title "limit -10 dB"
