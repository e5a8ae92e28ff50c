# Plot of docs/cmfb/cycles.png: gnuplot -e "data='FOLDER'; out='PNG'" docs/cmfb/cycles.gp

set terminal pngcairo size 640,400 font ",10"
set output out
set xlabel "CH/CS"
set ylabel "cycles to 1 mV after a 50 mV step"
set grid
set key top left
set xrange [0.5:5]
set yrange [0:26]
set arrow from 0.5,8 to 5,8 nohead dashtype 2 lc rgb "red"
set label "cm_step row, 8 cycles" at 3.2,6.8 tc rgb "red" noenhanced
plot data."/cycles.dat" using 1:3 with lines lw 2 title "exact recursion, worst-timed step", \
     data."/cycles.dat" using 1:2 with lines lw 2 title "averaged model, R_{eq} = 1/(f_{clk} CS)", \
     data."/deck.dat" using 1:2 with points pt 7 ps 1.2 title "benches/cmnetwork.sp, step up", \
     data."/deck.dat" using 1:3 with points pt 6 ps 1.8 title "benches/cmnetwork.sp, step down"
