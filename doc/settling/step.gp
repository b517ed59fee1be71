# ============================================================================
# step.gp              vout and node G over the 1 V step
# ============================================================================
# step_plot.tcl sets data, output, corner, itune, rise and fall.

set terminal svg size 860,640 font 'sans,11' noenhanced
set output output

set multiplot layout 2,1 title sprintf("cmult_ota after extraction, %s, itune = %s\nSettling to 1 mV (dashed): %.3f us rising, %.3f us falling", corner, itune, rise, fall)
set xrange [0:50]
set grid
set key off
set lmargin 12
set rmargin 4

# Every fifth sample is drawn, which keeps the file under 200 kB. The bench
# steps at most 2 ns, far finer than the plot can show.
sample = 5

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set ylabel 'vout (V)'
set format x ''
set arrow 1 from first 1 + rise, graph 0 to first 1 + rise, graph 1 nohead dt 2 lc rgb 'gray40'
set arrow 2 from first 26 + fall, graph 0 to first 26 + fall, graph 1 nohead dt 2 lc rgb 'gray40'
plot data every sample using ($1*1e6):2 with lines lw 1.5 lc rgb '#1f5fa8'

# ----------------------------------------------------------------------------
# Node G
# ----------------------------------------------------------------------------

unset arrow
set ylabel 'node G (V)'
set xlabel 'time (us)'
set format x '%g'
plot data every sample using ($1*1e6):3 with lines lw 1.5 lc rgb '#b03a2e'

unset multiplot
unset output
