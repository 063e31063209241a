#!/usr/bin/env bash
# DCO tuning curves
#
# Usage: scripts/plot_tuning.sh OUTPUT.png LOG...
# Each LOG is the output of bench/dco_tb.tcl at one corner (its first line
# names the corner), holding a line "dco: band B fine F: X GHz, ..." for both
# fine ends of every band. Each band is drawn as a line from fine 0 to fine
# 1023, one colour a corner, with the 1.5 and 3.0 GHz ends of the range.
set -euo pipefail
output=$1
shift
test $# -gt 0 || { echo "plot_tuning: no log given"; exit 1; }
command -v gnuplot >/dev/null || { echo "plot_tuning: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

colours=("#1f77b4" "#d62728" "#2ca02c")
plots=""
index=0
for log in "$@"; do
    test -s "$log" || { echo "plot_tuning: no $log"; exit 1; }
    corner=$(sed -n 's/^dco: corner \([a-z_0-9-]*\).*/\1/p' "$log" | head -1)
    test -n "$corner" || { echo "plot_tuning: $log names no corner"; exit 1; }
    data=$work/$corner.txt
    # One block a band: fine 0, then fine 1023, then a blank line
    awk '
        /^dco: band +[0-9]+ fine +(0|1023): [0-9.]+ GHz/ {
            line = $0
            sub(/^dco: band +/, "", line)
            split(line, parts, /[ :]+/)
            band = parts[1]; fine = parts[3]; ghz = parts[4]
            if (fine == 0) low[band] = ghz; else high[band] = ghz
        }
        END {
            bands = 0
            for (band = 0; band < 32; band++) {
                if (!(band in low) || !(band in high)) continue
                printf "%d %d %s\n%d %d %s\n\n", band, 0, low[band], band, 1023, high[band]
                bands++
            }
            if (bands != 32) { printf "plot_tuning: %d of 32 bands in the log\n", bands > "/dev/stderr"; exit 1 }
        }' "$log" > "$data"
    plots="$plots${plots:+, }\"$data\" using 2:3 with lines lw 1.2 lc rgb \"${colours[$((index % 3))]}\" title \"$corner\""
    index=$((index + 1))
done

gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$output"
set title "Lawtick DCO: the 32 bands from fine 0 to 1023 (schematic)"
set xrange [0:1023]
set grid
set xlabel "fine code"
set ylabel "CK frequency (GHz)"
set key top left
set arrow from 0,1.5 to 1023,1.5 nohead dt 2 lc rgb "black"
set arrow from 0,3.0 to 1023,3.0 nohead dt 2 lc rgb "black"
plot $plots
PLOT
echo "plot_tuning: wrote $output"
