#!/usr/bin/env bash
# Lock transient plot
#
# Usage: scripts/plot_lock.sh RUN_DIR OUTPUT.png
# RUN_DIR is the folder of `make loop`, holding transistor_errors.txt (logic
# cycle and edge error from the stretched edge on) and the logic's trace of
# the closed run, transistor/closed/trace.txt (cycle in column 1, fine code in
# column 6).
set -euo pipefail
run_dir=$1
output=$2
errors=$run_dir/transistor_errors.txt
trace=$run_dir/transistor/closed/trace.txt
for file in "$errors" "$trace"; do
    test -s "$file" || { echo "plot_lock: no $file"; exit 1; }
done
command -v gnuplot >/dev/null || { echo "plot_lock: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }
first=$(awk '!/^#/ { print $1; exit }' "$errors")
last=$(awk '!/^#/ { cycle = $1 } END { print cycle }' "$errors")
test -n "$first" || { echo "plot_lock: $errors holds no edge"; exit 1; }
corner=$(basename "$run_dir")

# Plot edge error and fine code against the logic cycle
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$output"
set multiplot layout 2,1 title "Lawtick closed loop on transistors, $corner (schematic, make loop)"
set grid
set offsets 0, 0, 1, 1
set xrange [$first - 1:$last]
set ylabel "DIV - CKREF (ps)"
unset xlabel
plot "$errors" using 1:(\$2*1e12) with linespoints pt 7 ps 0.5 notitle
set xlabel "reference cycle"
set ylabel "fine code"
plot "$trace" using 1:(\$1 >= $first - 1 ? \$6 : 1/0) with steps notitle
unset multiplot
PLOT
echo "plot_lock: wrote $output"
