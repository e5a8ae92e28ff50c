# Plots of one gm/ID table: gnuplot -e "table='TABLE'; out='PNG'" docs/tables/plot.gp

lengths = "0.5 0.7 1 1.5 2 3 4"
vds = 1.0
rows = "< awk 'found; /^data$/ {found = 1}' ".table
device = system("awk '$1 == \"device\" {print $2}' ".table)
corner = system("awk '$1 == \"corner\" {print $2}' ".table)
# currents below 1e-10 A/um, far below any bias in use, are left out
pick(length) = ($1 == length && $2 == vds && $3 == 0 && $5 >= 1e-10)

set terminal pngcairo size 860,340 font ",9"
set output out
set multiplot layout 1,2 title sprintf("%s at %s, Vds = %.1f V, Vsb = 0", device, corner, vds) noenhanced
set grid
set key top right title "L (um)"

set logscale x
set format x "10^{%L}"
set xrange [1e-10:1e-4]
set yrange [0:*]
set xlabel "ID/W (A/um)"
set ylabel "gm/ID (1/V)"
plot for [i = 1:words(lengths)] rows \
    using (pick(real(word(lengths, i))) ? $5 : NaN):6 with lines lw 1.5 title word(lengths, i)

unset logscale x
set format x "%g"
set xrange [0:*]
set key top left
set xlabel "gm/ID (1/V)"
set ylabel "gm/gds"
plot for [i = 1:words(lengths)] rows \
    using (pick(real(word(lengths, i))) ? $6 : NaN):8 with lines lw 1.5 title word(lengths, i)

unset multiplot
