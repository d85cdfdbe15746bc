# supply rejection from psrr.dat files (columns frequency and rejection in dB);
# pass extracted_20ma, schematic_20ma and schematic_1ma (paths) with -e
set terminal pngcairo size 720,540 font ",9" noenhanced

set logscale x
set xrange [100:1e7]
set format x "%.0s%c"
set grid
set key left bottom title "tt, VIN 1.8 V"
set ylabel "PSRR (dB)"
set xlabel "frequency (Hz)"

plot extracted_20ma using 1:2 skip 1 with lines lw 1.5 title "20 mA, extracted pass array", \
     schematic_20ma using 1:2 skip 1 with lines lw 1.5 dashtype 2 title "20 mA, schematic", \
     schematic_1ma using 1:2 skip 1 with lines lw 1.5 title "1 mA, schematic"
