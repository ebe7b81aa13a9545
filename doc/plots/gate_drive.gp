set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1 noenhanced
set output output

# columns of wrdata: time, time_ns, vdd, vout, v1, gp1, v2, gp2; each node is drawn
# against its own low rail, VDD, and the gaps are from the end of one edge (10% or
# 90%) to the start of the next edge of any node
stats gaps using 5 name "gap" nooutput
stats edges using ($3 < 200 ? $3 : NaN):($3 < 200 ? $4 : NaN) name "first" nooutput
stats edges using ($3 > 200 && $3 < 450 ? $3 : NaN):($3 > 200 && $3 < 450 ? $4 : NaN) name "second" nooutput

near(width) = abs(width) < 100
band(from, to) = near(to - from) ? from : NaN
shade(value) = value < 1.0 ? 0xc0392b : 0x27ae60

set multiplot
set grid xtics linecolor "gray85"
set ytics ("gp2" 0.9, "v2" 3.4, "gp1" 5.9, "v1" 8.4)
set yrange [-0.4:10.4]
set style fill transparent solid 0.35 noborder

set lmargin at screen 0.11
set rmargin at screen 0.98
set tmargin at screen 0.92
set ylabel "node - VDD, 2.5 V apart"
set bmargin at screen 0.56
set title sprintf("gate drives at fast (ff, 1.89 V, 85 C), 10 uA, extracted lift_core: least gap %.2f ns", gap_min)
set xrange [-50:950]
set xtics 100
set xlabel "Time from the clock rise (ns)" offset 0,0.5
plot gaps using (band($3, $4)):(5):3:4:(-0.4):(10.4):(shade($5)) with boxxyerror fillcolor rgb variable notitle, \
     data skip 1 using 2:($8 - $3) with lines linecolor "#7d3c98" notitle, \
     data skip 1 using 2:($7 - $3 + 2.5) with lines linecolor "#117a65" notitle, \
     data skip 1 using 2:($6 - $3 + 5.0) with lines linecolor "#b9770e" notitle, \
     data skip 1 using 2:($5 - $3 + 7.5) with lines linecolor "#1f4e9c" notitle

unset title
set xtics autofreq
set xlabel "Time (ns), gaps in ns" offset 0,0.5
set tmargin at screen 0.44
set bmargin at screen 0.10
set format x "%g"

do for [panel = 1:2] {
    if (panel == 1) {
        low = first_min_x - 4; high = first_max_y + 4
        set lmargin at screen 0.11; set rmargin at screen 0.535
    } else {
        low = second_min_x - 4; high = second_max_y + 4
        set lmargin at screen 0.555; set rmargin at screen 0.98
        unset ylabel
        set ytics ("" 0.9, "" 3.4, "" 5.9, "" 8.4)
    }
    set xrange [low:high]
    plot gaps using (band($3, $4)):(5):3:4:(-0.4):(10.4):(shade($5)) with boxxyerror fillcolor rgb variable notitle, \
         gaps using (near($4 - $3) ? ($3 + $4) / 2 : NaN):(9.9 - 0.55 * (int($0) % 3)):(sprintf("%.1f", $5)) with labels font ",8" notitle, \
         data skip 1 using 2:($8 - $3) with lines linewidth 1.3 linecolor "#7d3c98" notitle, \
         data skip 1 using 2:($7 - $3 + 2.5) with lines linewidth 1.3 linecolor "#117a65" notitle, \
         data skip 1 using 2:($6 - $3 + 5.0) with lines linewidth 1.3 linecolor "#b9770e" notitle, \
         data skip 1 using 2:($5 - $3 + 7.5) with lines linewidth 1.3 linecolor "#1f4e9c" notitle
}
unset multiplot
