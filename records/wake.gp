# wake.gp: the datasheet's wake-up curve from the data that records/plots.tcl writes

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5 noenhanced
set grid lc rgb "#d0d0d0"
set style line 1 lc rgb "#1f4fb4" lw 1.5
set style line 2 lc rgb "#c0392b" lw 1.5
set style line 3 lc rgb "#1f4fb4" lw 1.5 dt 2
set style line 4 lc rgb "#c0392b" lw 1.5 dt 2
footnote = "Extracted core and follower, tt (1.8 V, 27 C)"
set bmargin 5

# bias settling after en rises
set output doc."/lna_wake.png"
set title "Wake-up: bias after en rises, extracted core, tt"
set label 1 footnote."; signoff sim records/lna.toml wake" at screen 0.01, 0.025 font ",8"
set xrange [-0.5:5]
set yrange [0:1.6]
set xlabel "Time after en rises (us)"
set ylabel "Share of the settled value"
set key default
set key box opaque samplen 2 top right
plot data."/wake.dat" using 2:3 with lines ls 1 title "M1 current", \
     "" using 2:4 with lines ls 2 title "vcas", \
     "" using 2:5 with lines ls 3 title "M1 gate", \
     "" using 2:6 with lines ls 4 title "Node x"
