if (!exists("tables")) tables = "build/datasheet"
set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output "doc/datasheet_psrr.png"
set title "Rejection from AVDD to OUT at tt"
set grid xtics mxtics ytics
set logscale x
set format x "%.0s%c"
set xlabel "frequency (Hz)"
set ylabel "rejection (dB)"
set key bottom left
$limit << EOD
1e6 30
EOD
plot tables."/psrr.txt" using 1:2 with lines lw 2 lc rgb "#1f77b4" title "AVDD to OUT", \
     $limit using 1:2 with points pt 9 ps 1.5 lc rgb "#d62728" title "limit at 1 MHz, 30 dB"
