// Time-step bound for loop decks

`include "constants.vams"
`include "disciplines.vams"

// Decks whose FinFETs switch only near the reference edges hold the largest
// step at fine within a window about each rising and falling reference edge,
// and let it grow to coarse in between. The kit's FinFET model stalls after a
// rejected time point, which a large step at an edge provokes, so every edge
// must fall inside a window. Before start the step stays fine throughout.
module lawtick_step(node);
    inout node;
    electrical node;

    parameter real start = 0.0 from [0:inf);
    parameter real tref0 = 0.0;
    parameter real tref = 4e-9 from (0:inf);
    parameter real before = 150e-12 from [0:inf);
    parameter real after = 450e-12 from [0:inf);
    parameter real fine = 2e-12 from (0:inf);
    parameter real coarse = 40e-12 from (0:inf);

    real half, since, until;

    analog begin
        // Keep the node defined
        I(node) <+ V(node) * 1e-9;

        half = tref / 2.0;
        if ($abstime < start) begin
            $bound_step(fine);
        end else begin
            since = ($abstime - tref0) - floor(($abstime - tref0) / half) * half;
            until = half - before - since;
            if (since < after || until <= 0.0)
                $bound_step(fine);
            else
                $bound_step(min(coarse, until + fine));
        end
    end
endmodule
