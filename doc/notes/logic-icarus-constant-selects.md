# Icarus warns on part selects in always_comb

Icarus 13 printed "sorry: constant selects in always_* processes are not fully supported" for the saturation of the integrator and of the fine code, which were written as always_comb blocks that took a part select of a wider sum. The simulation was still correct, because the process only became sensitive to the whole vector, but the warning would hide real ones in the build log.

The saturation is now written as continuous assignments with the conditional operator, and the filter and testbench compile with -Wall and no warning.
