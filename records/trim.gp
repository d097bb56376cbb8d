# trim.gp: the datasheet's high gain at ss_hot before and after calibration, from the data that records/plots.tcl writes

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5 noenhanced
set grid lc rgb "#d0d0d0"
set style line 1 lc rgb "#1f4fb4" lw 1.5 dt 2
set style line 2 lc rgb "#1f4fb4" lw 1.5
footnote = "Extracted core and follower, ss_hot (1.62 V, 85 C)"
set bmargin 5

set output doc."/lna_trim.png"
set title "High gain at ss_hot, tt's code 3 and calibrated"
set label 1 footnote."; signoff sim records/lna.toml trim --corner ss_hot" at screen 0.01, 0.025 font ",8"
set xrange [2.3:2.6]
set xlabel "Frequency (GHz)"
set ylabel "Gain into the mixer load (dB)"
set arrow 1 from 2.40, graph 0 to 2.40, graph 1 nohead lc rgb "#808080" dt 3
set arrow 2 from 2.48, graph 0 to 2.48, graph 1 nohead lc rgb "#808080" dt 3
set key default
set key box opaque samplen 2 bottom left
plot data."/trim_before.txt" every ::1 using ($1 / 1e9):2 with lines ls 1 title "code 3", \
     data."/trim_after.txt" every ::1 using ($1 / 1e9):2 with lines ls 2 title sprintf("calibrated, code %d", code)
