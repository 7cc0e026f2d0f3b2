if (ARGC < 1) {
    print "usage: gnuplot -c doc/plots/cycle.gp DATA [PNG]"
    exit status 1
}
data = ARG1
image = ARGC >= 2 ? ARG2 : "doc/cycle.png"

# INPUT CHECK
set datafile columnheaders
undefine STATS_*
stats data using (column("time") + column("onset_a") + column("apd_a") + column("s_a") + \
                  column("stop_a") + column("rst_a") + column("hv_current_ma") + \
                  column("cathode_current_ma")) nooutput
if (!exists("STATS_records")) {
    print sprintf("%s: no readable row with the columns of bench/cycle.spice", data)
    exit status 1
}
if (STATS_invalid > 0) {
    print sprintf("%s: rows that do not parse as numbers: %d", data, STATS_invalid)
    exit status 1
}
stats data using (column("time") * 1e9) nooutput
if (STATS_min > 48 || STATS_max < 130) {
    print sprintf("%s: the run covers %.1f to %.1f ns, not the cycle from 48 to 130 ns", data, STATS_min, STATS_max)
    exit status 1
}

set terminal pngcairo size 800,500 font "sans,9" noenhanced
set output image

ns(name) = column(name) * 1e9
set grid linecolor "grey80"
set key top right horizontal samplen 1.5 width -2
set lmargin 9
set rmargin 2

set multiplot layout 3,2 rowsfirst title "One photon on channel A, weak range, extracted channel"

# DIODE TERMINAL
set ylabel "D (V)"
set yrange [-0.5:4.6]
set format x ""
set xrange [48:60]
set title "Quench"
plot data using (ns("time")):(column("apd_a")) with lines linewidth 2 linecolor "dark-blue" title "apd_a"
set xrange [118:130]
set title "Re-arm"
unset ylabel
plot data using (ns("time")):(column("apd_a")) with lines linewidth 2 linecolor "dark-blue" title "apd_a"
unset title

# CORE SIGNALS
set ylabel "core (V)"
set yrange [-0.1:1.7]
set xrange [48:60]
plot data using (ns("time")):(column("onset_a")) with lines linecolor "black" title "onset", \
     data using (ns("time")):(column("s_a")) with lines linecolor "dark-orange" title "s", \
     data using (ns("time")):(column("stop_a")) with lines linewidth 2 linecolor "dark-red" title "stop", \
     data using (ns("time")):(column("rst_a")) with lines linecolor "dark-green" title "rst"
set xrange [118:130]
unset ylabel
plot data using (ns("time")):(column("onset_a")) with lines linecolor "black" title "onset", \
     data using (ns("time")):(column("s_a")) with lines linecolor "dark-orange" title "s", \
     data using (ns("time")):(column("stop_a")) with lines linewidth 2 linecolor "dark-red" title "stop", \
     data using (ns("time")):(column("rst_a")) with lines linecolor "dark-green" title "rst"

# SUPPLY CURRENTS
set ylabel "current (mA)"
set autoscale y
set offsets 0, 0, graph 0.3, 0
set format x "%g"
set xlabel "time (ns)"
set xrange [48:60]
plot data using (ns("time")):(column("hv_current_ma")) with lines linecolor "purple" title "from vddh", \
     data using (ns("time")):(column("cathode_current_ma")) with lines linecolor "dark-cyan" title "from the cathode"
set xrange [118:130]
unset ylabel
plot data using (ns("time")):(column("hv_current_ma")) with lines linecolor "purple" title "from vddh", \
     data using (ns("time")):(column("cathode_current_ma")) with lines linecolor "dark-cyan" title "from the cathode"

unset multiplot
unset output
