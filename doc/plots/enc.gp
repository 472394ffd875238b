if (!exists("tables")) tables = "build/datasheet"
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output "doc/datasheet_enc.png"
set title "ENC with the 10 pF strip at each corner, a .noise estimate"
set grid ytics
set style fill solid 0.6 border -1
set boxwidth 0.5
set xrange [-0.6:3.6]
set yrange [0:1700]
set xlabel "corner"
set ylabel "ENC (e- rms)"
set key top left
plot tables."/enc.txt" using 0:2:xtic(1) with boxes lc rgb "#1f77b4" title "ENC", \
     tables."/enc.txt" using 0:2:(sprintf("%.0f", $2)) with labels offset 0,0.8 notitle, \
     1500 with lines lw 2 dt 2 lc rgb "#d62728" title "limit, 1500 e-"
