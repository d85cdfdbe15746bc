# capless load steps at tt from the release bench's release_1.dat (no load to
# 20 mA) and release_2.dat (20 mA to no load); pass load_on and release
# (paths) with -e
set terminal pngcairo size 720,480 font ",9" noenhanced
set multiplot layout 2,1

set grid
set lmargin 10
set rmargin 10
set ytics nomirror
set y2tics
set y2label "load (mA)"
set ylabel "VOUT (V)"

set title "no load to 20 mA"
plot load_on using ($1*1e6):2 skip 1 with lines lw 1.5 title "VOUT", \
     load_on using ($1*1e6):($3*1e3) skip 1 axes x1y2 with lines lw 1 title "load"

set title "20 mA to no load"
set xlabel "time (us)"
plot release using ($1*1e6):2 skip 1 with lines lw 1.5 title "VOUT", \
     release using ($1*1e6):($3*1e3) skip 1 axes x1y2 with lines lw 1 title "load"
unset multiplot
