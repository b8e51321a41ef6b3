load "doc/plots/common.gp"
set xlabel "time (us)"
set ylabel "differential IF (mV)"
set key tmargin center horizontal
set xrange [xfrom:xto]
plot iq_data using ($1*1e6):($2*1e3) with lines linewidth 2 title "if_p - if_n (I)", \
     iq_data using ($3*1e6):($4*1e3) with lines linewidth 2 title "if_qp - if_qn (Q)"
