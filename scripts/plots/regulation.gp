# load and line regulation from regulation.dat (columns step, leg, VIN,
# VOUT, load); pass datafile with -e
set terminal pngcairo size 720,540 font ",9" noenhanced
set multiplot layout 2,1

set grid
set lmargin 11
set rmargin 3
set format y "%.4f"

# legs of the sweep: 1 load at the corner's VIN, 2 VIN at 20 mA, 3 VIN at 1 mA
on(leg, value) = (int($2 + 0.5) == leg ? value : NaN)

set ylabel "VOUT (V)"
set xlabel "load current (mA)"
set key right top
plot datafile using (on(1, $5*1e3)):4 skip 1 with linespoints pt 7 ps 0.5 lw 1.5 title "VIN 1.8 V"

set xlabel "VIN (V)"
set key right center
set xrange [1.5:3.6]
plot datafile using (on(3, $3)):4 skip 1 with linespoints pt 7 ps 0.5 lw 1.5 title "1 mA", \
     datafile using (on(2, $3)):4 skip 1 with linespoints pt 7 ps 0.5 lw 1.5 title "20 mA"
unset multiplot
