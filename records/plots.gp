# plots.gp: datasheet plots from the data that records/plots.tcl writes

set terminal pngcairo size 640,400 font "sans,10" linewidth 1.5 noenhanced
set grid lc rgb "#d0d0d0"
set style textbox opaque noborder margins 1, 1
set style line 1 lc rgb "#1f4fb4" lw 1.5
set style line 2 lc rgb "#c0392b" lw 1.5
set style line 3 lc rgb "#1f4fb4" lw 1.5 dt 2
set style line 4 lc rgb "#c0392b" lw 1.5 dt 2
footnote = "Extracted lna_core and lna_follower with schematic input, load and protection, tt (1.8 V, 27 C)"
set bmargin 5

# gain and match, 0.1 to 10 GHz
set output doc."/lna_response.png"
set title "Gain into the mixer load and S11, extracted core, tt"
set label 1 footnote."; signoff sim records/lna.toml sweep" at screen 0.01, 0.025 font ",8"
set logscale x
set xrange [0.1:10]
set yrange [-50:30]
set xlabel "Frequency (GHz)"
set ylabel "dB"
set key default
set key box opaque samplen 2 top left maxrows 2
plot data."/response.dat" using 1:2 with lines ls 1 title "Gain, high gain", \
     "" using 1:3 with lines ls 2 title "Gain, low gain", \
     "" using 1:4 with lines ls 3 title "S11, high gain", \
     "" using 1:5 with lines ls 4 title "S11, low gain"
unset logscale x

# noise figure, 1 to 4 GHz
set output doc."/lna_noise.png"
set title "Noise figure (source at 290 K), extracted core, tt"
set label 1 footnote."; signoff sim records/lna.toml sweep" at screen 0.01, 0.025 font ",8"
set xrange [1:4]
set yrange [0:*]
set ylabel "NF (dB)"
set key default
set key box opaque samplen 2 top right
set object 1 rectangle from 2.40, graph 0 to 2.48, graph 1 fillcolor rgb "#e8e8e8" fillstyle solid noborder behind
set label 2 sprintf("%.2f dB at 2.44 GHz", nf_hg) at 2.44, nf_hg front boxed point pt 6 ps 1.5 offset 1, -1.2 left textcolor rgb "#1f4fb4"
set label 3 sprintf("%.2f dB at 2.44 GHz", nf_lg) at 2.44, nf_lg front boxed point pt 6 ps 1.5 offset 1, -1.2 left textcolor rgb "#c0392b"
plot data."/noise.dat" using 1:2 with lines ls 1 title "High gain", \
     "" using 1:3 with lines ls 2 title "Low gain"
unset object 1
unset label 2
unset label 3

# gain compression of one tone
set output doc."/lna_compression.png"
set title "Gain of one 2.44 GHz tone, extracted core, tt"
set label 1 footnote."; signoff sim records/lna.toml compression" at screen 0.01, 0.025 font ",8"
set xrange [*:*]
set yrange [*:*]
set xlabel "Available input power (dBm)"
set ylabel "Gain into the mixer load (dB)"
set yrange [0:21]
set key default
set key box opaque samplen 2 bottom left
set label 2 sprintf("P1dB %.1f dBm", p1db_hg) at p1db_hg, gain_hg - 1 front boxed point pt 6 ps 1.5 offset -1, -1.2 right textcolor rgb "#1f4fb4"
set label 3 sprintf("P1dB %.1f dBm", p1db_lg) at p1db_lg, gain_lg - 1 front boxed point pt 6 ps 1.5 offset -1, -1.2 right textcolor rgb "#c0392b"
plot data."/compression.dat" using 1:2 with linespoints ls 1 pt 7 ps 0.6 title "High gain", \
     "" using 1:3 with linespoints ls 2 pt 7 ps 0.6 title "Low gain", \
     gain_hg - 1 with lines ls 3 title "1 dB below the small-signal gain", \
     gain_lg - 1 with lines ls 4 notitle
unset label 2
unset label 3

# two-tone products
set output doc."/lna_two_tone.png"
set title "Two tones at 2.44 and 2.48 GHz, extracted core, tt"
set label 1 footnote."; signoff sim records/lna.toml two_tone" at screen 0.01, 0.025 font ",8"
set xrange [-50:15]
set yrange [-160:30]
set xlabel "Available power per tone (dBm)"
set ylabel "Power in the 500 ohm load (dBm)"
set key default
set key box opaque samplen 2 bottom right maxrows 2
set label 2 sprintf("IIP3 %.1f dBm", iip3_hg) at iip3_hg, fund_hg + iip3_hg - reference front boxed point pt 6 ps 1.5 offset -1, 1 right textcolor rgb "#1f4fb4"
set label 3 sprintf("IIP3 %.1f dBm", iip3_lg) at iip3_lg, fund_lg + iip3_lg - reference front boxed point pt 6 ps 1.5 offset 1, -1.2 left textcolor rgb "#c0392b"
plot data."/two_tone.dat" using 1:2 with points ls 1 pt 7 ps 0.7 title "2.44 GHz, high gain", \
     "" using 1:3 with points ls 1 pt 5 ps 0.7 title "2.40 GHz, high gain", \
     "" using 1:4 with points ls 2 pt 7 ps 0.7 title "2.44 GHz, low gain", \
     "" using 1:5 with points ls 2 pt 5 ps 0.7 title "2.40 GHz, low gain", \
     fund_hg + (x - reference) with lines ls 3 notitle, \
     im3_hg + 3 * (x - reference) with lines ls 3 notitle, \
     fund_lg + (x - reference) with lines ls 4 notitle, \
     im3_lg + 3 * (x - reference) with lines ls 4 notitle
