if (!exists("tables")) tables = "build/datasheet"
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output "doc/datasheet_tot.png"
set multiplot layout 2,1 title "ToT against charge at tt, 2 fC threshold: the model's record and the transistors"
set grid
set key top left
set xrange [0:100]
set format x ""
set ylabel "ToT (us)"
plot tables."/tot_model.txt" using 1:2 with lines lw 2 lc rgb "#1f77b4" title "model", \
     tables."/tot_transistor.txt" using 1:2 with points pt 7 ps 1.2 lc rgb "#d62728" title "transistors"
set title "deviation from the line fitted to the transistors, 5 to 100 fC"
set format x "%g"
set xlabel "charge (fC)"
set ylabel "deviation (%)"
set key bottom right
plot 0 with lines lc rgb "gray" notitle, \
     tables."/tot_model.txt" using 1:3 with lines lw 2 lc rgb "#1f77b4" title "model", \
     tables."/tot_transistor.txt" using 1:3 with points pt 7 ps 1.2 lc rgb "#d62728" title "transistors"
unset multiplot
