# Model access time against supply in each mode, from the model's supply sweep table

if (!exists("csv")) csv = 'doc/sweeps/model_supply.csv'
if (!exists("png")) png = 'doc/plots/access_supply.png'

set terminal pngcairo size 800,480 font ",10"
set output png
set datafile separator ","
set datafile commentschars "#"

# columns of the table
vdd = 4
access = 13

pick(corner, mode) = (strcol(1) eq corner && column(3) == mode) ? column(access) : NaN

set style line 1 lc rgb "#1f5fa8" lw 2 pt 7 ps 0.8
set style line 2 lc rgb "#1f5fa8" lw 2 pt 6 ps 0.8 dt 2
set style line 3 lc rgb "#c0392b" lw 2 pt 5 ps 0.8
set style line 4 lc rgb "#c0392b" lw 2 pt 4 ps 0.8 dt 2
set style line 5 lc rgb "#444444" lw 1 dt 3
set grid lc rgb "#dddddd"
set key outside right

# supply range of each mode
set object 1 rect from 1.62, graph 0 to 1.98, graph 1 fc rgb "#1f5fa8" fs transparent solid 0.06 noborder
set object 2 rect from 1.45, graph 0 to 1.65, graph 1 fc rgb "#c0392b" fs transparent solid 0.06 noborder
set label 1 "low-voltage range" at 1.46, graph 0.96 textcolor rgb "#c0392b"
set label 2 "run-mode range" at 1.85, graph 0.96 textcolor rgb "#1f5fa8"

set title "Read access time from the real-number model, clock to dout"
set xlabel "Supply (V)"
set ylabel "Access time (ns)"
set xrange [1.44:1.99]
set yrange [0:*]
plot csv every ::1 using vdd:(pick("tt", 0)) with linespoints ls 1 title "run mode, tt 27 C", \
     csv every ::1 using vdd:(pick("ss", 0)) with linespoints ls 2 title "run mode, ss -40 C", \
     csv every ::1 using vdd:(pick("tt", 1)) with linespoints ls 3 title "low-voltage mode, tt 27 C", \
     csv every ::1 using vdd:(pick("ss", 1)) with linespoints ls 4 title "low-voltage mode, ss -40 C", \
     5 with lines ls 5 title "run-mode limit, 5 ns"
