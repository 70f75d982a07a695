# Butterfly curves of the bit cell, from the two curves the butterfly testbench writes
# Usage: gnuplot -e "folder='RUN_FOLDER'; output='doc/plots/butterfly.png'" tools/plot_butterfly.gp

set terminal pngcairo size 560,520 font ",10"
set output output
set title "EBERS bit cell read butterfly, tt, 1.45 V, -40 C, no mismatch"
set xlabel "q (V)"
set ylabel "qb (V)"
set size square
set xrange [0:1.45]
set yrange [0:1.45]
set grid
set key bottom left

# columns: sweep, forced node, sweep, other node
plot folder."/butterfly_q.txt" using 2:4 with lines lw 2 title "qb against forced q", \
     folder."/butterfly_qb.txt" using 4:2 with lines lw 2 title "q against forced qb"
