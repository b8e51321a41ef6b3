load "doc/plots/common.gp"
set xlabel "available input level per tone (dBm)"
set ylabel "IF amplitude, differential peak (dBV)"
set xrange [-44:-22]
set yrange [-120:0]
set xtics 3
set key inside right bottom vertical spacing 1.1

corners = "tt slow fast"
table(corner, kind) = data_folder."/twotone_".corner."_".kind.".dat"
colour(corner) = corner eq "tt" ? 1 : corner eq "slow" ? 2 : 3

plot for [i=1:3] table(word(corners, i), "model") using 1:2 with lines linewidth 2 linecolor i title word(corners, i), \
     for [i=1:3] table(word(corners, i), "model") using 1:3 with lines linewidth 2 linecolor i notitle, \
     for [i=1:3] table(word(corners, i), "transistors") using 1:2 with points pointtype 7 linecolor i notitle, \
     for [i=1:3] table(word(corners, i), "transistors") using 1:($4 != 0 ? NaN : $3) with points pointtype 7 linecolor i notitle, \
     for [i=1:3] table(word(corners, i), "transistors") using 1:($4 != 0 ? $3 : NaN) with points pointtype 6 linecolor i notitle, \
     for [corner in sweep_corners] table(corner, "sweep") using 1:2 with points pointtype 4 pointsize 1.3 linecolor colour(corner) notitle, \
     for [corner in sweep_corners] table(corner, "sweep") using 1:3 with points pointtype 4 pointsize 1.3 linecolor colour(corner) notitle, \
     NaN with lines linewidth 2 linecolor "black" title "model", \
     NaN with points pointtype 7 linecolor "black" title "transistors, model bench", \
     NaN with points pointtype 6 linecolor "black" title "transistors, level withheld", \
     NaN with points pointtype 4 pointsize 1.3 linecolor "black" title "transistors, make twotone"
