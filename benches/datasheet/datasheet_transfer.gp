# =============================================================================
# datasheet_transfer.gp : Vx against the electrode, transistors and model
# =============================================================================
# gnuplot -e "sweep='build/sweep'; curves='build/datasheet'; out='...png'"

set terminal pngcairo size 640,400 font "DejaVu Sans,9"
set output out
set termoption noenhanced

corners = "tt slow_cold fast_hot"
colours = "#1b6ca8 #2e8b57 #c0392b"

set multiplot layout 1,2 title "Vx at the decision against the electrode (points: make sweep, extracted core; lines: model)"
set grid lc rgb "#dddddd"
set ylabel "Vx (V)"
set yrange [0.6:2.1]
set key top right samplen 2 spacing 1.1

# -----------------------------------------------------------------------------
# Range A
# -----------------------------------------------------------------------------
set title "range A, C = 10 pF"
set xlabel "electrode Cp (pF)"
set xrange [4:31]
plot for [i=1:3] sprintf("%s/%s_a.dat", sweep, word(corners, i)) using 1:2 \
         with points pt 7 ps 0.8 lc rgb word(colours, i) title word(corners, i), \
     for [i=1:3] sprintf("%s/model_curve_%s.dat", curves, word(corners, i)) index 0 using 1:2 \
         with lines lw 1.2 lc rgb word(colours, i) title (i == 1 ? "model" : ""), \
     1.25 with lines dt 2 lc rgb "#555555" title "VTH"

# -----------------------------------------------------------------------------
# Range B
# -----------------------------------------------------------------------------
set title "range B, C = 2.5 pF"
set xrange [1:7.75]
unset ylabel
plot for [i=1:3] sprintf("%s/%s_b.dat", sweep, word(corners, i)) using 1:2 \
         with points pt 7 ps 0.8 lc rgb word(colours, i) title word(corners, i), \
     for [i=1:3] sprintf("%s/model_curve_%s.dat", curves, word(corners, i)) index 1 using 1:2 \
         with lines lw 1.2 lc rgb word(colours, i) title (i == 1 ? "model" : ""), \
     1.25 with lines dt 2 lc rgb "#555555" title "VTH"

unset multiplot
