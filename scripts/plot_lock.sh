#!/usr/bin/env bash
# Lock transient plot
#
# Usage: scripts/plot_lock.sh RUN_DIR OUTPUT.png
# RUN_DIR is the loop bench's run folder, holding errors.txt and fine.txt.
set -euo pipefail
run_dir=$1
output=$2
for file in errors.txt fine.txt; do
    test -s "$run_dir/$file" || { echo "plot_lock: no $run_dir/$file"; exit 1; }
done
command -v gnuplot >/dev/null || { echo "plot_lock: gnuplot is not installed (apt-get install gnuplot-nox)"; exit 1; }

# Plot edge error and fine code against the reference cycle
gnuplot <<PLOT
set terminal pngcairo size 720,480 font ",10"
set output "$output"
set multiplot layout 2,1 title "Lawtick closed loop on transistors, tt (schematic)"
set grid
set offsets 0, 0, 1, 1
set ylabel "DIV - CKREF (ps)"
unset xlabel
plot "$run_dir/errors.txt" using 0:(\$1*1e12) with linespoints pt 7 ps 0.5 notitle
set xlabel "reference cycle after the phase step"
set ylabel "fine code"
plot "$run_dir/fine.txt" using (\$0 + 1):1 with steps notitle
unset multiplot
PLOT
echo "plot_lock: wrote $output"
