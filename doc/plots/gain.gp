load "doc/plots/common.gp"
set xlabel "RF frequency (MHz), LO 10 MHz below"
set ylabel "conversion gain (dB)"
set xrange [400:950]
set xtics ("433" 433, "674" 674, "915" 915)
set key tmargin center horizontal
plot data using 1:2 with linespoints pointtype 7 title "tt", \
     data using 1:3 with linespoints pointtype 5 title "slow", \
     data using 1:4 with linespoints pointtype 9 title "fast"
