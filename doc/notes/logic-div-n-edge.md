# DIV_N changed next to DIV's rising edge

DIV_N came from a flop on CKREF's rising edge. In lock DIV's rising edge is aligned with CKREF's, so on the way from lock into band search, or into a preset hold at a new ratio, DIV_N moved within tens of picoseconds of the edge on which the divider's ratio latches close. An exhaustive logic model of the ring found a mixed capture that runs 3 DIV pulses every 12 CK until DIV_RSTB falls. The gate delays favour the harmless order, so no failure was seen.

DIV_N now passes a flop on CKREF's falling edge and changes half a reference period after the edge that decides it. The logic bench times every change of DIV_N from CKREF's falling edge, and on a copy with the flop on the rising edge all 78 changes failed that check.
