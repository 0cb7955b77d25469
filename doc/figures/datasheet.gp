# Called by datasheet.tcl with data, figures and corners set.
set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set grid
set key outside right top Left reverse samplen 3
set border lw 1.2

# CORNER STYLES
# Locked corners solid, lot skews dashed, in the order of the corner list.
set linetype 1 lc rgb "#000000" lw 1.5 dt 1
set linetype 2 lc rgb "#1f5fbf" lw 1.5 dt 1
set linetype 3 lc rgb "#c0392b" lw 1.5 dt 1
set linetype 4 lc rgb "#1e8449" lw 1.5 dt 1
set linetype 5 lc rgb "#7d3c98" lw 1.5 dt 2
set linetype 6 lc rgb "#d35400" lw 1.5 dt 2
set linetype 7 lc rgb "#17a2b8" lw 1.5 dt 2
set linetype 8 lc rgb "#8d6e63" lw 1.5 dt 2
count = words(corners)
sparam(suffix, i) = sprintf("%s/sparam%s_%s.dat", data, suffix, word(corners, i))
noise(suffix, i) = sprintf("%s/nf%s_%s.dat", data, suffix, word(corners, i))
compression(suffix, i) = sprintf("%s/compression%s_%s.dat", data, suffix, word(corners, i))
limit = "lc rgb '#000000' lw 1.5 dt (8, 5)"

# FREQUENCY PLOTS, 20 TO 28 GHZ
set xrange [20:28]
set xtics 1
set xlabel "Frequency (GHz)"
set object 1 rect from 24.0, graph 0 to 24.25, graph 1 behind fc rgb "#d9d9d9" fs solid 1.0 noborder
set label 1 "24.0 to 24.25 GHz" at 24.3, graph 0.04 left font ",9"

set output figures."/sdd21.png"
set title "Differential gain Sdd21, high-gain state"
set ylabel "Sdd21 (dB)"
plot for [i=1:count] sparam("", i) using 1:2 with lines lt i title word(corners, i), \
     10 with lines @limit title "limit 10 dB"

set output figures."/sdd21_low.png"
set title "Differential gain Sdd21, low-gain state"
plot for [i=1:count] sparam("_low", i) using 1:2 with lines lt i title word(corners, i)

set output figures."/sdd12.png"
set title "Reverse isolation Sdd12, high-gain state"
set ylabel "Sdd12 (dB)"
set yrange [*:-25]
plot for [i=1:count] sparam("", i) using 1:3 with lines lt i title word(corners, i), \
     -30 with lines @limit title "limit -30 dB"

set yrange [*:*]
set output figures."/sdd11.png"
set title "Differential input match Sdd11, high-gain state"
set ylabel "Sdd11 (dB)"
plot for [i=1:count] sparam("", i) using 1:4 with lines lt i title word(corners, i), \
     -8 with lines @limit title "limit -8 dB"

set output figures."/sdd11_low.png"
set title "Differential input match Sdd11, low-gain state"
plot for [i=1:count] sparam("_low", i) using 1:4 with lines lt i title word(corners, i), \
     -8 with lines @limit title "limit -8 dB"

set output figures."/nf.png"
set title "Noise figure, high-gain state"
set ylabel "NF (dB)"
plot for [i=1:count] noise("", i) using 1:2 with lines lt i title word(corners, i), \
     5.5 with lines @limit title "limit 5.5 dB"

set output figures."/nf_low.png"
set title "Noise figure, low-gain state"
plot for [i=1:count] noise("_low", i) using 1:2 with lines lt i title word(corners, i)

# COMPRESSION AT 24.125 GHZ
unset object 1
unset label 1
set xrange [*:*]
set xtics 2
set xlabel "Available input power (dBm)"
set ylabel "Transducer gain (dB)"

set output figures."/compression.png"
set title "Gain compression at 24.125 GHz, high-gain state"
set arrow 1 from -23, graph 0 to -23, graph 1 nohead @limit
set label 2 "P1dB limit -23 dBm" at -23, graph 0.05 right offset -0.5, 0 font ",9"
plot for [i=1:count] compression("", i) using 1:2 with linespoints lt i pt 7 ps 0.5 title word(corners, i), \
     data."/p1db.dat" using 1:2:($0 + 1) with points pt 6 ps 2 lc variable notitle, \
     NaN with points pt 6 ps 2 lc rgb "#000000" title "P1dB"

set output figures."/compression_low.png"
set title "Gain compression at 24.125 GHz, low-gain state"
set arrow 1 from -8, graph 0 to -8, graph 1 nohead @limit
set label 2 "P1dB limit -8 dBm" at -8, graph 0.05 right offset -0.5, 0 font ",9"
plot for [i=1:count] compression("_low", i) using 1:2 with linespoints lt i pt 7 ps 0.5 title word(corners, i), \
     data."/p1db_low.dat" using 1:2:($0 + 1) with points pt 6 ps 2 lc variable notitle, \
     NaN with points pt 6 ps 2 lc rgb "#000000" title "P1dB"
set output
