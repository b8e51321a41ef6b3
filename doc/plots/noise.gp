load "doc/plots/common.gp"
set ylabel "contribution to F - 1"
set style data histograms
set style histogram clustered gap 1
set style fill solid 0.8 border -1
set boxwidth 0.9
set xtics rotate by -30 scale 0
set grid noxtics ytics
set yrange [0:*]
set key top right
plot data using 2:xtic(1) title key_tt, \
     data using 3 title key_slow, \
     data using 4 title key_fast
