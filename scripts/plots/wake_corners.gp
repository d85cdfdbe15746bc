# wake-up at three corners from the wake bench's wake.dat files; pass
# tt, ss_cold and ff_hot (paths) and ten (the EN edge in us) with -e, and
# xmax (the end of the time axis in us) where it is not 100
set terminal pngcairo size 720,540 font ",9" noenhanced
set multiplot layout 3,1

if (!exists("xmax")) xmax = 100
set xrange [-2:xmax]
set grid
set lmargin 10
set rmargin 3

set ylabel "VOUT (V)"
set key right bottom
plot tt using ($1*1e6-ten):3 skip 1 with lines lw 1.5 title "tt", \
     ss_cold using ($1*1e6-ten):3 skip 1 with lines lw 1.5 title "ss_cold", \
     ff_hot using ($1*1e6-ten):3 skip 1 with lines lw 1.5 title "ff_hot"

set ylabel "VIN current (mA)"
set key right top
plot tt using ($1*1e6-ten):($5*1e3) skip 1 with lines lw 1.5 title "tt", \
     ss_cold using ($1*1e6-ten):($5*1e3) skip 1 with lines lw 1.5 title "ss_cold", \
     ff_hot using ($1*1e6-ten):($5*1e3) skip 1 with lines lw 1.5 title "ff_hot"

set ylabel "READY (V)"
set xlabel "time from EN (us)"
set key left top
set yrange [-0.1:1.5]
plot tt using ($1*1e6-ten):4 skip 1 with lines lw 1.5 title "tt", \
     ss_cold using ($1*1e6-ten):4 skip 1 with lines lw 1.5 title "ss_cold", \
     ff_hot using ($1*1e6-ten):4 skip 1 with lines lw 1.5 title "ff_hot"
unset multiplot
