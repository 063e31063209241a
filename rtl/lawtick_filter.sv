// Lawtick loop filter

`timescale 1ps / 1ps

module lawtick_filter (
    input  logic              ckref,
    input  logic              rst_n,
    input  logic [15:0]       tdc,
    input  logic [9:0]        fine_preset,
    input  logic [10:0]       kp,
    input  logic [11:0]       ki,
    input  logic              run,
    input  logic              hold,
    input  logic signed [7:0] offset,
    output logic [4:0]        code,
    output logic [9:0]        fine
);

    localparam int Fraction = 15;
    localparam logic [24:0] IntegMax = '1;

    logic [17:0] padded;
    logic [15:0] cleaned;
    logic signed [5:0] phase_error;
    logic signed [17:0] ki_term;
    logic signed [16:0] kp_term;
    logic signed [26:0] step_aligned;
    logic [24:0] integ_base;
    logic signed [26:0] integ_sum;
    logic [24:0] integ_next;
    logic signed [27:0] fine_sum;
    logic signed [12:0] fine_whole;
    logic [9:0] fine_next;

    logic run_q;
    logic [24:0] integ_q;
    logic [9:0] fine_q;

    // Remove bubbles by a majority of three neighbours
    // The pads read as a one below tap 0 and a zero above tap 15, so clean
    // codes, all zeros and all ones pass unchanged.
    assign padded = {1'b0, tdc, 1'b1};

    always_comb begin
        for (int k = 0; k < 16; k++) begin
            cleaned[k] = (padded[k] & padded[k + 1]) | (padded[k + 1] & padded[k + 2])
                       | (padded[k] & padded[k + 2]);
        end
    end

    // Count the ones
    always_comb begin
        code = '0;
        for (int k = 0; k < 16; k++) begin
            code = code + {4'd0, cleaned[k]};
        end
    end

    // Phase error, positive when the divided clock is late
    assign phase_error = 6'sd8 - $signed({1'b0, code});

    // Integrate from the preset until the first update after a load
    // While hold is high the integrator keeps its value.
    assign integ_base = run_q ? integ_q : {fine_preset, 15'd0};
    assign ki_term = hold ? 18'sd0 : $signed({1'b0, ki}) * phase_error;
    assign integ_sum = $signed({2'b00, integ_base}) + ki_term;

    assign integ_next = (integ_sum < 0) ? '0
                      : (integ_sum > $signed({2'b00, IntegMax})) ? IntegMax
                      : integ_sum[24:0];

    // Add the proportional path, or the sweep offset while held, and round
    assign kp_term = $signed({1'b0, kp}) * phase_error;
    assign step_aligned = hold ? {{4{offset[7]}}, offset, 15'd0} : {{3{kp_term[16]}}, kp_term, 7'd0};
    assign fine_sum = $signed({3'b000, integ_next}) + step_aligned + 28'sd16384;
    assign fine_whole = fine_sum[27:Fraction];

    assign fine_next = (fine_whole < 0) ? 10'd0
                     : (fine_whole > 13'sd1023) ? 10'd1023
                     : fine_whole[9:0];

    // Register the output only
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            run_q <= 1'b0;
            integ_q <= '0;
            fine_q <= '0;
        end else begin
            run_q <= run;
            integ_q <= integ_next;
            fine_q <= fine_next;
        end
    end

    // Hold the preset until the loop runs
    // The preset is muxed rather than loaded by the reset, so every flop resets
    // to a constant and a preset that settles during reset is still taken.
    assign fine = run_q ? fine_q : fine_preset;

endmodule
