set terminal pngcairo size 640,400 font "DejaVu Sans,9" noenhanced
set output output

set ylabel "Frequency after trim (MHz)"
set xrange [0.5:words(corners) + 0.5]
set xtics ()
do for [i=1:words(corners)] { set xtics add (word(corners, i) i) }
set xtics scale 0
# autoscale that always shows both limits
set yrange [* < low - 0.05 : high + 0.05 < *]
set grid ytics
set key below center horizontal

plot data using 1:2 with points pointtype 6 pointsize 1.5 linecolor 1 title "model", \
     data using ($1 + 0.03):3 with points pointtype 5 pointsize 1.0 linecolor 2 title "transistors", \
     low with lines dashtype 2 linecolor "red" title "limits", \
     high with lines dashtype 2 linecolor "red" notitle
