# A file path in sim_args stops ngspice

The model deck's d_cosim line passed "+trace=/work/.../trace.txt" in sim_args, and ngspice stopped while reading the netlist with "Undefined parameter [work]". Numparam evaluates the value of a "+name=value" string as an expression, so an absolute path reads as a division and a bare file name as an undefined parameter. Numbers such as "+kp=211" pass. A value that starts with a dot is left alone.

The model deck gives every file as ./NAME, relative to the run folder in which spice::run starts ngspice.
