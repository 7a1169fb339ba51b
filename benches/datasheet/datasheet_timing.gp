# =============================================================================
# datasheet_timing.gp : shared node, raw and touch over top_a
# =============================================================================
# gnuplot -e "data='.../top.dat'; out='...png'"

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set termoption noenhanced

period = 1.0 / 32768

set multiplot layout 2,1 title "top_a at tt, range A, touched from 1.25T to 7.25T (extracted core)"
set grid lc rgb "#dddddd"
set xrange [0:12.3]
set object 1 rect from 1.25, graph 0 to 7.25, graph 1 fc rgb "#f3e3c3" fs solid 0.5 noborder behind

set lmargin 8
set ylabel "top (V)"
set yrange [0.4:2.4]
set key top right opaque box
unset xlabel
set format x ""
plot data skip 1 using ($1 / period):4 with lines lc rgb "#1b6ca8" title "shared node top", \
     1.25 with lines dt 2 lc rgb "#555555" title "VTH"

set ylabel "raw, touch (V)"
set yrange [-0.1:1.5]
set xlabel "time (clock periods T)"
set format x "%g"
plot data skip 1 using ($1 / period):2 with lines lc rgb "#c0392b" title "raw", \
     data skip 1 using ($1 / period):5 with lines lw 2 lc rgb "#2e8b57" title "touch"

unset multiplot
