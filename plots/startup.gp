set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output
set multiplot

set xrange [xstart:xstop]
set lmargin at screen 0.10
set rmargin at screen 0.88
set grid

# enable and PTAT loop
set origin 0, 0.62
set size 1, 0.38
set tmargin 1
set bmargin 0
set format x ""
set ylabel "EN (V)"
set yrange [-0.1 * vdd:1.15 * vdd]
set ytics nomirror
set y2label "across R_P (mV)"
set y2tics
set key bottom right
plot data using 1:2 with lines linewidth 2 linecolor "black" title "EN", \
     data using 1:4 axes x1y2 with lines linewidth 2 linecolor "dark-green" title "I_P R_P"

# clock
set origin 0, 0
set size 1, 0.62
set tmargin 0.5
set bmargin 3.5
set format x "%g"
set xlabel "Time from EN rising (us)"
set ylabel "CLKOUT (V)"
unset y2label
unset y2tics
set ytics mirror
set arrow 1 from start, graph 0 to start, graph 1 nohead linecolor "blue" dashtype 2
set arrow 2 from limit, graph 0 to limit, graph 1 nohead linecolor "red" dashtype 2
set label 1 sprintf("start %.3g us", start) at start, graph 0.5 right offset -0.5, 0 textcolor "blue"
set style textbox opaque noborder
set label 2 sprintf("limit %.3g us", limit) at limit, graph 0.5 center rotate by 90 front boxed textcolor "red"
set key off
plot data using 1:3 with lines linewidth 1 linecolor "black"

unset multiplot
