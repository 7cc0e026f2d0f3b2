data = ARGC >= 1 ? ARG1 : "build/detection/detection.csv"
image = ARGC >= 2 ? ARG2 : "doc/detection.png"
ranges = "weak strong"
corners = "tt slow_cold fast_hot"

set datafile separator comma
set datafile columnheaders

# INPUT CHECK
# The header is range,corner,rate_mcps,detect_pct,low_pct,high_pct. Every row must parse and
# hold its ratio inside its interval and within 0 to 100 %, and every range and corner needs rows.
fail(message) = sprintf("%s: %s", data, message)
undefine STATS_*
stats data using (column("rate_mcps") + column("detect_pct") + column("low_pct") + column("high_pct")) nooutput
if (!exists("STATS_records")) {
    print fail("no readable row with rate_mcps, detect_pct, low_pct and high_pct")
    exit status 1
}
if (STATS_invalid > 0) {
    print fail(sprintf("rows that do not parse as numbers: %d", STATS_invalid))
    exit status 1
}
rows = STATS_records
ordered = "column('low_pct') <= column('detect_pct') && column('detect_pct') <= column('high_pct')"
inside = "column('low_pct') >= 0 && column('high_pct') <= 100"
stats data using (@ordered && @inside ? 1 : 0) nooutput
if (STATS_min < 1) {
    print fail("a row has detect_pct outside its interval or an interval outside 0 to 100 %")
    exit status 1
}

picked(r, c) = strcol("range") eq r && strcol("corner") eq c ? column("detect_pct") : NaN
found = 0
do for [r in ranges] {
    do for [c in corners] {
        undefine STATS_*
        stats data using (column("rate_mcps")):(picked(r, c)) nooutput
        if (!exists("STATS_records")) {
            print fail(sprintf("no row for the %s range at %s", r, c))
            exit status 1
        }
        found = found + STATS_records
    }
}
if (found != rows) {
    print fail(sprintf("rows with a range other than %s or a corner other than %s: %d", ranges, corners, rows - found))
    exit status 1
}

set terminal pngcairo size 800,500 font "sans,10" noenhanced
set output image

set logscale x
set xrange [0.1:20]
set yrange [*:100.5]
set xlabel "photon rate (Mcps)"
set ylabel "detection ratio (%)"
set grid xtics mxtics ytics linecolor "grey80"
set key bottom left box opaque
set arrow from graph 0, first 90 to graph 1, first 90 nohead linewidth 1.5 linecolor "grey50"
set label "90 %" at graph 0.99, first 90 right offset 0, 0.7

colour(c) = c eq "tt" ? 0x000000 : c eq "slow_cold" ? 0x0050c0 : 0xc03000
dash(r) = r eq "weak" ? 1 : 2

plot for [r in ranges] for [c in corners] \
         data using (column("rate_mcps")):(picked(r, c)) smooth unique \
         with lines dashtype dash(r) linewidth 2 linecolor rgb colour(c) title sprintf("%s, %s", r, c), \
     for [r in ranges] for [c in corners] \
         data using (column("rate_mcps")):(picked(r, c)):(column("low_pct")):(column("high_pct")) \
         with yerrorbars pointtype 7 pointsize 0.5 linecolor rgb colour(c) notitle

unset output
