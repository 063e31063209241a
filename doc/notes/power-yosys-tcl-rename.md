# Yosys rename clashes with Tcl in a Tcl script

A Yosys Tcl script that starts with `yosys -import` stopped with `can't rename "-hide": command doesn't exist` on a `rename -hide` line. The import does not replace commands that Tcl already has, so `rename` was Tcl's own command.

Call such a pass through the yosys command (`yosys rename ...`). The same applies to any Yosys pass whose name is also a Tcl command.
