if (!exists("tables")) tables = "build/datasheet"
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output "doc/datasheet_waveforms.png"
set multiplot layout 2,1 title "OUT and HIT at tt for 3, 20 and 100 fC injected at 1 us"
set grid
set key bottom right
set xrange [0.8:4]
set format x ""
set ylabel "OUT (V)"
plot for [charge in "3 20 100"] tables."/waveform_".charge."fc.txt" using ($1*1e6):2 with lines lw 2 title charge." fC"
set format x "%g"
set xlabel "time (us)"
set ylabel "HIT (V)"
set yrange [-0.1:1.3]
set key top right
plot for [charge in "3 20 100"] tables."/waveform_".charge."fc.txt" using ($1*1e6):3 with lines lw 2 title charge." fC"
unset multiplot
