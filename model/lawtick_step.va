// Time-step bound for loop decks

`include "constants.vams"
`include "disciplines.vams"

// Decks whose FinFETs switch only near the reference edges hold the largest
// step at fine within a window about each rising and falling reference edge,
// and let it grow to coarse in between. The kit's FinFET model stalls after a
// rejected time point, which a large step at an edge provokes, so every edge
// must fall inside a window. Before start the step stays fine throughout.
// From hold after an edge to the window's end the bound grows by growth per
// second of time, so that the slow tail of a settling node is not followed
// at the fine step. A growth of 0.1 stalled the loop decks; 0.02 did not.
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
    parameter real hold = 1.0 from (0:inf);
    parameter real growth = 0.0 from [0:inf);

    real half, since, until, bound;

    analog begin
        // Keep the node defined
        I(node) <+ V(node) * 1e-9;

        half = tref / 2.0;
        if ($abstime < start) begin
            $bound_step(fine);
        end else begin
            since = ($abstime - tref0) - floor(($abstime - tref0) / half) * half;
            until = half - before - since;
            if (until <= 0.0 || since < min(hold, after))
                $bound_step(fine);
            else if (since < after) begin
                bound = min(fine + growth * (since - hold), coarse);
                $bound_step(min(bound, until + fine));
            end else
                $bound_step(min(coarse, until + fine));
        end
    end
endmodule
