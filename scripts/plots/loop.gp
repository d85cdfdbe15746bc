# main loop gain at three loads from the loop bench's loop_K.dat files
# (columns frequency, real and imaginary loop gain); pass no_load,
# load_1ma and load_20ma (paths) with -e
set terminal pngcairo size 720,540 font ",9" noenhanced
set multiplot layout 2,1

set logscale x
set xrange [10:1e8]
set format x "%.0s%c"
set grid
set lmargin 10
set rmargin 3
set key right top

gain(re, im) = 20*log10(sqrt(re**2 + im**2))

# phase unwrapped along the sweep, restarted by prev = 0 in each plot
unwrap(x) = (prev = x + 360*floor((prev - x)/360.0 + 0.5), prev)
phase(re, im) = unwrap(atan2(im, re)*180/pi)

set ylabel "gain (dB)"
plot no_load using 1:(gain($2, $3)) skip 1 with lines lw 1.5 title "0 mA", \
     load_1ma using 1:(gain($2, $3)) skip 1 with lines lw 1.5 title "1 mA", \
     load_20ma using 1:(gain($2, $3)) skip 1 with lines lw 1.5 title "20 mA"

set ylabel "phase (deg)"
set xlabel "frequency (Hz)"
set key left bottom
set ytics 45
plot prev = 0, no_load using 1:(phase($2, $3)) skip 1 with lines lw 1.5 title "0 mA", \
     prev = 0, load_1ma using 1:(phase($2, $3)) skip 1 with lines lw 1.5 title "1 mA", \
     prev = 0, load_20ma using 1:(phase($2, $3)) skip 1 with lines lw 1.5 title "20 mA", \
     -135 with lines dashtype 2 lc "gray" title "45 deg margin"
unset multiplot
