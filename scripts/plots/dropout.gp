# output against input on the slow ramp of the dropout bench, from
# dropout.dat (columns time, VIN, VOUT); pass datafile with -e
set terminal pngcairo size 720,540 font ",9" noenhanced

# the slow ramp starts at 40 us
ramp(t, value) = (t >= 40e-6 ? value : NaN)

set grid
set key left top title "ss_cold"
set xrange [1.27:1.45]
set format y "%.2f"
set xlabel "VIN (V)"
set ylabel "VOUT (V)"
plot datafile using (ramp($1, $2)):3 skip 1 with lines lw 1.5 title "VOUT, 20 mA", \
     x with lines dashtype 2 lc "gray" title "VOUT = VIN"
