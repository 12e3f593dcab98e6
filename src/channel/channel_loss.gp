set terminal pngcairo size 800,500 font "sans,11"
set output image
set title "Channel differential insertion loss between 50 ohm ports"
set xlabel "Frequency (GHz)"
set ylabel "Insertion loss (dB)"
set logscale x
set xrange [0.1:20]
set yrange [0:*]
set grid
set key top left

# 8 GHz MARKER
set arrow from 8, graph 0 to 8, graph 1 nohead dashtype 2 linecolor rgb "gray40"
set label sprintf("8 GHz: %.2f dB", loss8) at 8, loss8 point pointtype 7 offset -15, 1

plot table using 1:2 with lines linewidth 2 linecolor rgb "navy" title "channel"
