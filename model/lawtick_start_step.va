// Time-step bound for a start from off

`include "constants.vams"
`include "disciplines.vams"

// The bound is fine before start and while the enable input is above half of
// supply, since the DCO can then switch at any time. Otherwise it is window
// from before ahead of each rising reference edge (at tref0 + k tref) to after
// past it, where the logic's outputs change, and grows to coarse in between.
// From start to windows_from the logic's outputs hold still (the bias wait)
// and no FinFET switches at a reference edge, so the bound is coarse there,
// cut so that a step lands at windows_from.
// The bound just ahead of a window is cut so that the step lands at the
// window's start, because a large step across a switching FinFET is rejected
// and the kit's model then stalls.
module lawtick_start_step(en, node);
    input en;
    inout node;
    electrical en, node;

    parameter real start = 0.0 from [0:inf);
    parameter real windows_from = 0.0 from [0:inf);
    parameter real tref0 = 0.0;
    parameter real tref = 4e-9 from (0:inf);
    parameter real before = 100e-12 from [0:inf);
    parameter real after = 200e-12 from [0:inf);
    parameter real fine = 2e-12 from (0:inf);
    parameter real window = 2e-12 from (0:inf);
    parameter real coarse = 100e-12 from (0:inf);
    parameter real supply = 0.7 from (0:inf);

    real since, until;

    analog begin
        // Keep the node defined
        I(node) <+ V(node) * 1e-9;

        since = ($abstime - tref0) - floor(($abstime - tref0) / tref) * tref;
        until = tref - before - since;
        if ($abstime < start || V(en) > 0.5 * supply)
            $bound_step(fine);
        else if ($abstime < windows_from)
            $bound_step(min(coarse, windows_from - $abstime + window));
        else if (until <= 0.0 || since < after)
            $bound_step(window);
        else
            $bound_step(min(coarse, until + window));
    end
endmodule
