# Rising output of the three buffers at 3 pF

# Take the data files high and low and the picture out from the command line
set terminal pngcairo size 1000,420 font ",10"
set output out
set multiplot layout 1,2

# Draw one panel per supply
set xlabel "time after the input edge (ns)"
set ylabel "output (V)"
set key bottom right
set grid
set xrange [0:25]
set title "3.3 V, 3 pF, tt"
plot high using (($1-1e-9)*1e9):5 with lines title "BUFBD\\_X2", \
     high using (($1-1e-9)*1e9):7 with lines title "BUF\\_X3", \
     high using (($1-1e-9)*1e9):9 with lines title "BUF\\_X2", \
     high using (($1-1e-9)*1e9):3 with lines dashtype 2 title "input"
set title "2.2 V, 3 pF, tt"
plot low using (($1-1e-9)*1e9):5 with lines title "BUFBD\\_X2", \
     low using (($1-1e-9)*1e9):7 with lines title "BUF\\_X3", \
     low using (($1-1e-9)*1e9):9 with lines title "BUF\\_X2", \
     low using (($1-1e-9)*1e9):3 with lines dashtype 2 title "input"
unset multiplot
