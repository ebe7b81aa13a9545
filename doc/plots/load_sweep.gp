# mean output and efficiency against load, from build/model-records by scripts/model_records.tcl
set terminal pngcairo size 640,400 font "sans,9"
set output "doc/load_sweep.png"
set xlabel "load current (uA)"
set ylabel "mean vout (V)"
set y2label "efficiency (%)"
set xrange [0:41]
set y2range [0:100]
set ytics nomirror
set y2tics
set key outside right top vertical
set grid
data = "build/model-records/"
plot data."sweep_tt.dat" using 1:2 with lines lw 2 lc rgb "#1f77b4" title "vout tt", \
     data."sweep_slow.dat" using 1:2 with lines lw 2 lc rgb "#2ca02c" title "vout slow", \
     data."sweep_fast.dat" using 1:2 with lines lw 2 lc rgb "#d62728" title "vout fast", \
     data."points_tt.dat" using 1:2 with points pt 7 ps 1.2 lc rgb "#1f77b4" title "vout tt, transistors", \
     data."sweep_tt.dat" using 1:3 axes x1y2 with lines dt 2 lw 2 lc rgb "#1f77b4" title "eff. tt", \
     data."sweep_slow.dat" using 1:3 axes x1y2 with lines dt 2 lw 2 lc rgb "#2ca02c" title "eff. slow", \
     data."sweep_fast.dat" using 1:3 axes x1y2 with lines dt 2 lw 2 lc rgb "#d62728" title "eff. fast", \
     data."points_tt.dat" using 1:3 axes x1y2 with points pt 5 ps 1.2 lc rgb "#1f77b4" title "eff. tt, transistors"
