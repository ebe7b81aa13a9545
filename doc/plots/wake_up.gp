set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1 noenhanced
set output output

# columns of wrdata: time, time_us, en, vout, ready, ck1, ck2, cka, ckb
stats data skip 1 using 2:($3 > 0.9 ? $2 : NaN) name "en" nooutput
stats data skip 1 using 2:($5 > 0.9 ? $2 : NaN) name "ready" nooutput
en_us = en_min_y
ready_us = ready_min_y

set multiplot
set lmargin at screen 0.11
set rmargin at screen 0.97
set xrange [1.5:21]
set grid xtics ytics linecolor "gray80"
set arrow 1 from en_us, graph 0 to en_us, graph 1 nohead dashtype 2 linecolor "gray40"
set arrow 2 from ready_us, graph 0 to ready_us, graph 1 nohead dashtype 2 linecolor "gray40"

set tmargin at screen 0.93
set bmargin at screen 0.50
set title sprintf("wake-up at tt (1.8 V, 27 C), 10 uA, extracted lift_core: ready %.2f us after en", ready_us - en_us)
set format x ""
set ylabel "Voltage (V)"
set yrange [-0.1:4.2]
set ytics 1
set key top left horizontal opaque box
plot data skip 1 using 2:4 with lines linewidth 1.5 linecolor "#1f4e9c" title "vout", \
     data skip 1 using 2:5 with lines linewidth 1.2 linecolor "#c0392b" title "ready", \
     data skip 1 using 2:3 with lines linewidth 1.2 linecolor "gray50" title "en"

unset title
set tmargin at screen 0.47
set bmargin at screen 0.10
set format x "%g"
set xlabel "Time (us)"
set ylabel "Phase (offset by 2.5 V)"
set yrange [-0.3:9.8]
set ytics ("ckb" 0.9, "cka" 3.4, "ck2" 5.9, "ck1" 8.4)
unset key
plot data skip 1 using 2:($9) with lines linecolor "#7d3c98", \
     data skip 1 using 2:($8 + 2.5) with lines linecolor "#117a65", \
     data skip 1 using 2:($7 + 5.0) with lines linecolor "#b9770e", \
     data skip 1 using 2:($6 + 7.5) with lines linecolor "#1f4e9c"
unset multiplot
