# capless line step at tt from the line bench's line_1.dat to line_3.dat
# (no load, 1 mA, 20 mA); pass no_load, load_1ma and load_20ma (paths) with -e
set terminal pngcairo size 720,480 font ",9" noenhanced
set multiplot layout 2,1

set xrange [0:*]
set grid
set lmargin 10
set rmargin 3

set ylabel "VIN (V)"
unset key
plot load_20ma using ($1*1e6):3 skip 1 with lines lw 1.5

set ylabel "VOUT (V)"
set xlabel "time (us)"
set key right top
plot no_load using ($1*1e6):2 skip 1 with lines lw 1.5 title "no load", \
     load_1ma using ($1*1e6):2 skip 1 with lines lw 1.5 title "1 mA", \
     load_20ma using ($1*1e6):2 skip 1 with lines lw 1.5 title "20 mA"
unset multiplot
