set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set xlabel "CODE[5:0]"
set ylabel "CLKOUT frequency (MHz)"
set logscale y
set autoscale yfix
set offsets 0, 0, graph 0.3, graph 0.05
set xrange [-1:64]
set xtics (0, 8, 16, 24, 32, 40, 48, 56, 63)
set ytics (2, 3, 4, 5, 6, 7, 8, 10, 12, 14, 16, 20, 25, 30)
set grid
set key top left

# the model's lines come first in the data, one block a corner, then the transistor points
plot for [i=1:words(corners)] data index (i - 1) using 1:2 with lines linewidth 2 linecolor i title word(corners, i), \
     for [i=1:words(corners)] data index (words(corners) + i - 1) using 1:2 with points pointtype 7 pointsize 1.3 linecolor i notitle, \
     NaN with points pointtype 7 linecolor "black" title "transistors", \
     low with lines dashtype 2 linecolor "gray30" title "range limits", \
     high with lines dashtype 2 linecolor "gray30" notitle
