# Clock nets driven by ports carry no switching power

In the first figures for lawtick_ctrl the switching power was 0.01 mW, although the CKREF net loads close to 1000 flip-flop clock pins, about 370 fF, which costs C × V² × f = 0.045 mW at 250 MHz. OpenSTA charges the switching of a net to the output pin of the cell that drives it, and CKREF and DIV come straight from ports, so nothing was charged for them.

The driver now adds C × V² × f for the two clock nets, with C from report_net (the middle of its rise and fall range, pins and wire) and V the VDD of the libraries, and prints it as its own step. A clock tree would add its buffers on top, which a netlist without placement cannot give.
