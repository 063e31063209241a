# Testbench plant lost phase at a divided-clock edge next to the reference edge

At N = 6 the logic bench found lock 1.3e-4 above 1.5 GHz while the TDC code stayed at 7 or 8. In lock the divided clock's edge falls within a picosecond of the reference edge. The plant reads the codes 1 ps after each reference edge and applies them from the edge, so it first adds 1 ps of phase. When that step passed a divider edge, the plant set the divider's count to zero and dropped the excess, so the divider counted slightly more than N cycles and the loop ran fast to make up for it.

The plant now keeps the excess phase when an edge falls inside that first picosecond. Lock at N = 6 is within 1e-5 of 1.5 GHz. This was a fault of the testbench, not of the logic.
