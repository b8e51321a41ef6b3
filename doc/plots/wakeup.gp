load "doc/plots/common.gp"
set xlabel "time (us)"
set ylabel "if_p - if_n (mV)"
set y2label "ready (V)"
set ytics nomirror
set y2tics
set y2range [-2:2]
set arrow from request, graph 0 to request, graph 1 nohead dashtype 2 linecolor "black"
set label "en_req" at request, graph 0.94 offset 0.5, 0
set key tmargin center horizontal
plot if_data using ($1*1e6):($2*1e3) with lines title "if_p - if_n", \
     logic_data using ($7*1e6):8 axes x1y2 with lines linewidth 2 title "ready"
