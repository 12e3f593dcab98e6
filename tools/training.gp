set terminal png size 640,420 font ",9"
set output out
set multiplot layout 2,1 title title_text
set lmargin 15
set xrange [0:*]
set ylabel "code"
set yrange [0:63]
set ytics 16
set grid
set key bottom right opaque box
unset xlabel
plot data using 1:2 with steps lc rgb "#303060" title "interpolator code", \
     data using 1:3 with steps lc rgb "#b04030" title "dlev"
set xlabel "word clocks from reset"
set ylabel "step"
set yrange [-0.5:7.5]
set ytics ("idle" 0, "offset cal" 1, "dlev and phase" 2, "lock" 3, "PRBS check" 4, "mission" 5, "failed" 7)
plot data using 1:4 with steps lc rgb "#303060" notitle
unset multiplot
