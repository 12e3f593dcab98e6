set terminal png size 560,360 font ",8"
set output out
set title title_text noenhanced
set xlabel "offset from the sampling instant (UI)"
set ylabel "data-latch input (mV differential)"
set xrange [-1:1]
set grid
plot data using 1:2 with lines lc rgb "#303060" notitle
