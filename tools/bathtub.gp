set terminal png size 640,400 font ",9"
set output out
set title title_text
set xlabel "sampling offset (UI)"
set ylabel "bit error rate"
set logscale y
set format y "10^{%L}"
set yrange [1e-18:1]
set xrange [-1:1]
set grid
plot data using 1:2 with lines lc rgb "#909090" title "without random jitter", \
     data using 1:3 with lines lc rgb "#303060" lw 2 title "with 0.01 UI rms random jitter", \
     1e-12 with lines dt 2 lc rgb "#b04030" title "1e-12"
