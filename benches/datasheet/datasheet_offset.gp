# =============================================================================
# datasheet_offset.gp : histogram of the comparator offset samples
# =============================================================================
# gnuplot -e "data='build/datasheet/offset.dat'; out='...png'"

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set termoption noenhanced

stats data using 1 nooutput
low  = STATS_mean - 3 * STATS_ssd
high = STATS_mean + 3 * STATS_ssd

set title sprintf("Comparator offset, %d mismatch samples at tt (offset bench, extracted comparator)", STATS_records)
set xlabel "offset (mV)"
set ylabel "samples"
set grid ytics lc rgb "#dddddd"
set xrange [-33:33]
set boxwidth 0.9 absolute
set offsets 0, 0, 1, 0
set yrange [0:*]
set ytics 1
set style fill solid 0.6 border lc rgb "#1b6ca8"
set arrow from low, graph 0 to low, graph 1 nohead dt 2 lc rgb "#c0392b"
set arrow from high, graph 0 to high, graph 1 nohead dt 2 lc rgb "#c0392b"
set arrow from -30, graph 0 to -30, graph 1 nohead lw 2 lc rgb "#555555"
set arrow from 30, graph 0 to 30, graph 1 nohead lw 2 lc rgb "#555555"
set label sprintf("mean %.2f mV, 3 sigma %.2f mV", STATS_mean, 3 * STATS_ssd) at graph 0.03, graph 0.93

bin(x) = 1.0 * floor(x / 1.0) + 0.5
plot data using (bin($1)):(1) smooth frequency with boxes lc rgb "#1b6ca8" title "samples, 1 mV bins", \
     NaN with lines dt 2 lc rgb "#c0392b" title "mean +- 3 sigma", \
     NaN with lines lw 2 lc rgb "#555555" title "limit +-30 mV"
