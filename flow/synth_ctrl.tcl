# Control logic synthesis

yosys -import

# Locate inputs and outputs
set platform $::env(FLOW_HOME)/platforms/asap7
set run_dir [file normalize $::env(POWER_RUN_DIR)]
set period_ps 4000

# Typical-corner RVT libraries, from the power driver
set libs $::env(POWER_LIBS)
set seq_lib [lsearch -inline -glob $libs *_SEQ_*]

set lib_args {}
foreach lib $libs {
  lappend lib_args -liberty $lib
}

# Leave out the cells that the platform leaves out
set dont_use {}
foreach pattern {*x1p*_ASAP7* *xp*_ASAP7* SDF* ICG*} {
  lappend dont_use -dont_use $pattern
}

# Sources listed by the power driver
set handle [open $run_dir/sources.txt r]
set sources [split [string trim [read $handle]] \n]
close $handle

# Read the cells and the design
read_liberty -overwrite -setattr liberty_cell -lib {*}$libs
read_slang -D SYNTHESIS --top lawtick_ctrl {*}$sources
setattr -unset init
hierarchy -check -top lawtick_ctrl

# Run the generic synthesis
synth -flatten -top lawtick_ctrl -extra-map $::env(FLOW_HOME)/platforms/common/lcu_kogge_stone.v
renames -wire
opt -purge

# Map full adders, latches and flops
extract_fa
techmap -map $platform/yoSys/cells_adders_R.v
techmap
opt -fast -purge
techmap -map $platform/yoSys/cells_latch_R.v
dfflibmap -liberty $seq_lib {*}$dont_use
opt
setundef -zero

# Map the logic for the clock period
# The driver cell and load are those that the platform gives abc.
set constr [open $run_dir/abc.constr w]
puts $constr "set_driving_cell BUFx2_ASAP7_75t_R"
puts $constr "set_load 3.898"
close $constr
abc -script $::env(FLOW_HOME)/scripts/abc_speed.script {*}$lib_args {*}$dont_use \
  -constr $run_dir/abc.constr -D $period_ps

# Tidy the netlist
splitnets
opt_clean -purge
hilomap -singleton -hicell TIEHIx1_ASAP7_75t_R H -locell TIELOx1_ASAP7_75t_R L
insbuf -buf BUFx2_ASAP7_75t_R A Y

# Check and write
tee -o $run_dir/synth_check.txt check
check -assert -mapped
tee -o $run_dir/synth_stat.txt stat {*}$lib_args
write_verilog -noattr -noexpr -nohex -nodec $run_dir/lawtick_ctrl_netlist.v
