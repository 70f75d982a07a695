# Bit-cell margins against pull-down threshold offset, from the offset sweep table

if (!exists("csv")) csv = 'doc/sweeps/offset.csv'
if (!exists("png")) png = 'doc/plots/offset.png'

set terminal pngcairo size 960,480 font ",10"
set output png
set datafile separator ","
set datafile commentschars "#"

# columns of the table
offset = 2
read_sigmas = 7
lobe_q0 = 8
lobe_q1 = 9
write_sigmas = 14

# The first line after the comment is the header.
differential(column_number) = (strcol(1) eq "differential") ? column(column_number) : NaN
common(column_number) = (strcol(1) eq "common") ? column(column_number) : NaN

set style line 1 lc rgb "#c0392b" lw 2 pt 7 ps 0.8
set style line 2 lc rgb "#c0392b" lw 2 pt 6 ps 0.8 dt 2
set style line 3 lc rgb "#1f5fa8" lw 2 pt 5 ps 0.8
set style line 4 lc rgb "#1f5fa8" lw 2 pt 4 ps 0.8 dt 2
set style line 5 lc rgb "#444444" lw 1 dt 3
set grid lc rgb "#dddddd"
set key below maxrows 3

set multiplot layout 1,2

# mean over sigma, both margins
set title "Margin at 1.45 V, 200 mismatch samples"
set xlabel "Pull-down threshold offset dV (mV)"
set ylabel "Mean / sigma"
set yrange [0:*]
plot csv every ::1 using offset:(differential(read_sigmas)) with linespoints ls 1 title "read, sf 85 C, +dV left only", \
     csv every ::1 using offset:(common(read_sigmas)) with linespoints ls 2 title "read, sf 85 C, +dV both", \
     csv every ::1 using offset:(differential(write_sigmas)) with linespoints ls 3 title "write, fs 85 C, +dV left only", \
     csv every ::1 using offset:(common(write_sigmas)) with linespoints ls 4 title "write, fs 85 C, +dV both", \
     6 with lines ls 5 title "6 sigma floor"

# mean of each read lobe
set title "Read lobes at sf, 85 C, mean of 200 samples"
set ylabel "Read noise margin (mV)"
set yrange [*:*]
plot csv every ::1 using offset:(differential(lobe_q0)) with linespoints ls 1 title "q = 0 lobe, +dV left only", \
     csv every ::1 using offset:(differential(lobe_q1)) with linespoints ls 3 title "q = 1 lobe, +dV left only", \
     csv every ::1 using offset:(common(lobe_q0)) with linespoints ls 2 title "q = 0 lobe, +dV both", \
     csv every ::1 using offset:(common(lobe_q1)) with linespoints ls 4 title "q = 1 lobe, +dV both"

unset multiplot
