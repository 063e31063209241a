# Test configuration for the wire load report
include = "tests/cases/wireload/limits.toml"

[[bench]]
name = "blk"
cell = ["a", "b",
    "c"]
command = "tclsh bench/blk_tb.tcl"
minutes = 5

[[bench]]
name = "tworun"
command = "tclsh bench/loop_tb.tcl tworun"

[[bench]]
name = "logic"
command = "tclsh tb/logic_bench.tcl"
no_corners = "no corner"

[[spec]]
name = "own_margin"
figure = "blk.margin_codes"
min = 32
about = "a row of the project's own"
