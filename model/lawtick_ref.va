// Reference clock source for loop decks

`include "constants.vams"
`include "disciplines.vams"

// Rising edges come at first + k fast for the first fast_edges edges, then
// every period, and from edge stretch_edge on (counted from 1) they are delay
// later. The phase is linear between edges and the output is high for the
// first half of each cycle with smooth edges. The stretch holds the phase
// for delay in the middle of the low half before edge stretch_edge, where the
// output rests at zero, so that every edge keeps the shape of an unstretched
// one: a slower phase through an edge would move the reference buffer's
// output edge.
//
// The waveform is a function of time alone, so it sets no breakpoint. A
// source with corners sets one at each, and ngspice restarts its integration
// there, which ties the time grid to the reference: that pulls the DCO
// numerically.
module lawtick_ref(out);
    output out;
    electrical out;

    parameter real vdd = 0.7 from (0:inf);
    parameter real first = 1e-9 from (0:inf);
    parameter real fast = 0.5e-9 from (0:inf);
    parameter integer fast_edges = 16 from [1:inf);
    parameter real period = 4e-9 from (0:inf);
    parameter integer stretch_edge = 0 from [0:inf);
    parameter real delay = 0.0 from [0:inf);
    parameter real sharpness = 14.0 from (0:inf);

    real last_fast, before, held, phase;

    analog begin
        last_fast = first + (fast_edges - 1) * fast;
        before = last_fast + (stretch_edge - fast_edges - 1) * period;
        held = before + 0.75 * period;

        // Phase in cycles, zero at the first edge
        if ($abstime < first - 0.25 * fast)
            phase = -0.25;
        else if ($abstime < last_fast)
            phase = ($abstime - first) / fast;
        else if (stretch_edge <= fast_edges || $abstime < held)
            phase = fast_edges - 1 + ($abstime - last_fast) / period;
        else if ($abstime < held + delay)
            phase = stretch_edge - 2 + 0.75;
        else
            phase = stretch_edge - 2 + 0.75 + ($abstime - held - delay) / period;

        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * phase)));
    end
endmodule
