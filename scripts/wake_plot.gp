# wake-up at typical from the wake bench's wake.dat; pass datafile with -e
set terminal pngcairo size 720,540 font ",9"
set multiplot layout 3,1
set xrange [0:100]
set grid
set key right bottom
set lmargin 10
set ylabel "V"
plot datafile using ($1*1e6):3 skip 1 with lines title "VOUT", \
     datafile using ($1*1e6):6 skip 1 with lines title "GATE"
set ylabel "mA"
set key right top
plot datafile using ($1*1e6):($5*1e3) skip 1 with lines title "VIN current"
set ylabel "V"
set xlabel "time (us)"
set key right bottom
plot datafile using ($1*1e6):2 skip 1 with lines title "EN", \
     datafile using ($1*1e6):4 skip 1 with lines title "READY"
unset multiplot
