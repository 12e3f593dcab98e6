# gnuplot -e "data='eye.txt'; out='eye.png'; title_text='...'" tools/eye.gp
set terminal pngcairo size 800,500 font ",10"
set output out
set title title_text
set xlabel "offset from the sampling instant (UI)"
set ylabel "data-latch input (mV differential)"
set xrange [-1:1]
set grid
plot data using 1:2 with lines lc rgb "#30306080" notitle
