# Draws doc/plots/wake_sky130_slow_hot.png from the waveforms of one wake run
# (wake.txt of benches/wake.spice, written by ngspice's wrdata). Generator
# of that picture; the waveforms are not committed. Run from the project's
# root:
#   gnuplot -e "data='RUN/spec/wake/slow_hot/wake.txt'; out='doc/plots/wake_sky130_slow_hot.png'; title='...'" doc/plots/wake.gp
# Columns: time, en, outp, outn, inp, inn, vcmref, cmfb, i(vdd), ready, tcap,
# vbias, vbp, vbn, vbpc, vbnc.
set terminal png size 900,900 font ",10"
set output out
set multiplot layout 3,1 title title
set grid
set key outside right

set title "en edge to release (us)"
set xrange [0.8:3]
set ylabel "V"
plot data using ($1*1e6):2 every ::1 with lines title "en", \
     '' using ($1*1e6):10 every ::1 with lines title "ready", \
     '' using ($1*1e6):11 every ::1 with lines title "tcap", \
     '' using ($1*1e6):12 every ::1 with lines title "vbias", \
     '' using ($1*1e6):13 every ::1 with lines title "vbp", \
     '' using ($1*1e6):14 every ::1 with lines title "vbn", \
     '' using ($1*1e6):15 every ::1 with lines title "vbpc", \
     '' using ($1*1e6):16 every ::1 with lines title "vbnc"

set title "outputs (us)"
set xrange [0.8:10]
plot data using ($1*1e6):3 every ::1 with lines title "outp", \
     '' using ($1*1e6):4 every ::1 with lines title "outn", \
     '' using ($1*1e6):8 every ::1 with lines title "cmfb"

set title "output common mode less VCMREF, whole run (us); the 10 mV band"
set xrange [0:*]
set yrange [-30:30]
set ylabel "mV"
plot data using ($1*1e6):((($3+$4)/2-$7)*1e3) every ::1 with lines title "cm", \
     10 with lines dt 2 lc rgb "gray" title "+10 mV", -10 with lines dt 2 lc rgb "gray" title "-10 mV"
unset multiplot
