#!/usr/bin/env bash
# Phase noise plot by source
#
# Usage: scripts/plot_phase_noise.sh OUTPUT.png BUDGET...
# Each BUDGET is the budget.txt of a model bench's noise folder, beside its
# phase_noise.txt. The corner with the largest rj_ps is plotted.
set -euo pipefail
output=$1
shift
test $# -gt 0 || { echo "plot_phase_noise: no budget given"; exit 1; }
command -v gnuplot >/dev/null || { echo "plot_phase_noise: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
here=$(cd "$(dirname "$0")/.." && pwd)

# Pick the worst corner
worst=$(python3 "$here/model/noise_budget.py" --worst "$@")
curves=$(dirname "$worst")/phase_noise.txt
test -s "$curves" || { echo "plot_phase_noise: no $curves"; exit 1; }
total=$(awk -F' = ' '$1 == "rj_ps" { printf "%.2f", $2 }' "$worst")
corner=$(awk 'NR == 2 && $2 == "corner" { print $4 }' "$curves")
names=$(awk 'NR == 3 && $2 == "frequency_hz" { for (k = 3; k <= NF; k++) printf "%s ", $k }' "$curves")
test -n "$corner" || { echo "plot_phase_noise: $curves names no corner"; exit 1; }
test -n "$names" || { echo "plot_phase_noise: $curves has no column names"; exit 1; }
echo "plot_phase_noise: $corner is the worst, $total ps rms, from $curves"

# Plot every source and the total
colours=("#1f77b4" "#ff7f0e" "#2ca02c" "#d62728" "#9467bd" "#8c564b" "#e377c2" "#7f7f7f" "#bcbd22" "#17becf")
plots=""
column=2
for name in $names; do
    if [ "$name" = total ]; then style="lw 3 lc rgb \"black\""; else style="lw 1.5 lc rgb \"${colours[$(( (column - 2) % 10 ))]}\""; fi
    plots="$plots${plots:+, }\"$curves\" using 1:$column with lines $style title \"$name\""
    column=$((column + 1))
done
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$output"
set title "Lawtick at 3.0 GHz, $corner: $total ps rms, 10 kHz to 125 MHz (model estimate)"
set logscale x
set format x "10^{%L}"
set xrange [1e4:1.25e8]
set yrange [-170:-80]
set grid
set xlabel "offset frequency (Hz)"
set ylabel "L(f) (dBc/Hz)"
set key outside right
plot $plots
PLOT
echo "plot_phase_noise: wrote $output"
