set terminal pngcairo size 800,500 font ",9"
set output "doc/plots/tables.png"
set datafile separator comma
set datafile columnheaders

# Only the rows at |Vds| = vdd/2, the low-Vds rows all sit at 0.1 V.
mid(column_value) = ($1 > 0.2 ? column_value : NaN)

set logscale x
set xrange [0.1:50]
set xlabel "J (uA/fin)"
set grid
set key top right

set multiplot layout 1,2 title "ASAP7 LVT per fin at |Vds| = vdd/2 (tt solid, ss\\_hot dashed, ff\\_cold dotted)"

set ylabel "gm/ID (1/V)"
plot \
    "tables/tt_nmos_lvt.csv" using 2:(mid($4)) with lines lw 2 lc rgb "#1f4e9c" title "nmos\\_lvt", \
    "tables/ss_hot_nmos_lvt.csv" using 2:(mid($4)) with lines lw 1 dt 2 lc rgb "#1f4e9c" notitle, \
    "tables/ff_cold_nmos_lvt.csv" using 2:(mid($4)) with lines lw 1 dt 3 lc rgb "#1f4e9c" notitle, \
    "tables/tt_pmos_lvt.csv" using 2:(mid($4)) with lines lw 2 lc rgb "#b8322a" title "pmos\\_lvt", \
    "tables/ss_hot_pmos_lvt.csv" using 2:(mid($4)) with lines lw 1 dt 2 lc rgb "#b8322a" notitle, \
    "tables/ff_cold_pmos_lvt.csv" using 2:(mid($4)) with lines lw 1 dt 3 lc rgb "#b8322a" notitle

set ylabel "fT (GHz)"
set key top left
plot \
    "tables/tt_nmos_lvt.csv" using 2:(mid($8)) with lines lw 2 lc rgb "#1f4e9c" title "nmos\\_lvt", \
    "tables/ss_hot_nmos_lvt.csv" using 2:(mid($8)) with lines lw 1 dt 2 lc rgb "#1f4e9c" notitle, \
    "tables/ff_cold_nmos_lvt.csv" using 2:(mid($8)) with lines lw 1 dt 3 lc rgb "#1f4e9c" notitle, \
    "tables/tt_pmos_lvt.csv" using 2:(mid($8)) with lines lw 2 lc rgb "#b8322a" title "pmos\\_lvt", \
    "tables/ss_hot_pmos_lvt.csv" using 2:(mid($8)) with lines lw 1 dt 2 lc rgb "#b8322a" notitle, \
    "tables/ff_cold_pmos_lvt.csv" using 2:(mid($8)) with lines lw 1 dt 3 lc rgb "#b8322a" notitle

unset multiplot
