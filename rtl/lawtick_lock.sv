// Lawtick lock detector

`timescale 1ps / 1ps

module lawtick_lock (
    input  logic        ckref,
    input  logic        rst_n,
    input  logic        active,
    input  logic [4:0]  code,
    input  logic [9:0]  fine,
    input  logic [11:0] div_count,
    output logic        lock,
    output logic        lost
);

    localparam int LockCycles = 64;
    localparam int SaturatedLimit = 4;

    logic [5:0] window_cycles_q;
    logic [11:0] window_start_q;
    logic [11:0] window_edges;
    logic [15:0] saturated_q;
    logic [4:0] saturated_count;
    logic window_end;
    logic one_edge_each;
    logic centred;
    logic saturated;
    logic at_rail;
    logic losing;

    assign centred = code >= 5'd6 && code <= 5'd10;
    assign saturated = code == 5'd0 || code == 5'd16;
    assign at_rail = fine == 10'd0 || fine == 10'd1023;

    // Count DIV edges over the window
    // The synchroniser can gain or lose one edge at each end of the window,
    // because DIV's edge sits on CKREF's edge in lock, so 63 to 65 edges in
    // 64 cycles is one edge a cycle. A harmonic gives 32 or 128.
    assign window_edges = div_count - window_start_q;
    assign window_end = window_cycles_q == 6'(LockCycles - 1);
    assign one_edge_each = window_edges >= 12'(LockCycles - 1) && window_edges <= 12'(LockCycles + 1);

    // Count saturated codes over the last 16 cycles
    always_comb begin
        saturated_count = '0;
        for (int k = 0; k < 16; k++) begin
            saturated_count = saturated_count + {4'd0, saturated_q[k]};
        end
    end

    assign losing = lock && (saturated_count >= 5'(SaturatedLimit) || at_rail
                             || (window_end && !one_edge_each));

    // Declare lock after 64 cycles in a row within 2 steps of code 8 and one DIV edge each
    // Before lock a code outside the steps starts the window again. In lock
    // the windows run back to back, and each must hold one DIV edge a cycle.
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            window_cycles_q <= '0;
            window_start_q <= '0;
            saturated_q <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (!active || losing) begin
            window_cycles_q <= '0;
            window_start_q <= div_count;
            saturated_q <= '0;
            lock <= 1'b0;
            lost <= losing && active;
        end else begin
            lost <= 1'b0;
            saturated_q <= {saturated_q[14:0], saturated};
            if (!lock && !centred) begin
                window_cycles_q <= '0;
                window_start_q <= div_count;
            end else begin
                window_cycles_q <= window_cycles_q + 1'b1;
                if (window_end) begin
                    window_start_q <= div_count;
                    if (one_edge_each) begin
                        lock <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
