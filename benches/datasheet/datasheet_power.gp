# =============================================================================
# datasheet_power.gp : power of every supply, touched, at each corner
# =============================================================================
# gnuplot -e "data='build/datasheet/power.dat'; out='...png'"

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set termoption noenhanced

set title "Power by supply, electrode touched (power_a and power_b, extracted core)"
set ylabel "power (uW)"
set grid ytics lc rgb "#dddddd"
set yrange [0:5]
set key top right
set style data histograms
set style histogram rowstacked
set style fill solid 0.8 border lc rgb "#333333"
set boxwidth 0.6

plot data using 5:xtic(sprintf("%s %s", strcol(2), strcol(1))) lc rgb "#1b6ca8" title "vr", \
     '' using 3 lc rgb "#e08e0b" title "vdd", \
     '' using 4 lc rgb "#2e8b57" title "vddd", \
     '' using 6 lc rgb "#8e44ad" title "vth", \
     4.5 with lines dt 2 lc rgb "#c0392b" title "limit 4.5 uW (A, tt)", \
     2.5 with lines dt 3 lc rgb "#555555" title "stretch 2.5 uW (B, fast_hot)"
