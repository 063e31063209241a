// Lawtick lock detector

`timescale 1ps / 1ps

module lawtick_lock (
    input  logic       ckref,
    input  logic       rst_n,
    input  logic       active,
    input  logic [4:0] code,
    input  logic [9:0] fine,
    output logic       lock,
    output logic       lost
);

    localparam int LockCycles = 64;
    localparam int SaturatedLimit = 4;

    logic [6:0] centred_cycles_q;
    logic [15:0] saturated_q;
    logic [4:0] saturated_count;
    logic centred;
    logic saturated;
    logic at_rail;
    logic losing;

    assign centred = code >= 5'd6 && code <= 5'd10;
    assign saturated = code == 5'd0 || code == 5'd16;
    assign at_rail = fine == 10'd0 || fine == 10'd1023;

    // Count saturated codes over the last 16 cycles
    always_comb begin
        saturated_count = '0;
        for (int k = 0; k < 16; k++) begin
            saturated_count = saturated_count + {4'd0, saturated_q[k]};
        end
    end

    assign losing = lock && (saturated_count >= 5'(SaturatedLimit) || at_rail);

    // Declare lock after 64 cycles in a row within 2 steps of code 8
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            centred_cycles_q <= '0;
            saturated_q <= '0;
            lock <= 1'b0;
            lost <= 1'b0;
        end else if (!active || losing) begin
            centred_cycles_q <= '0;
            saturated_q <= '0;
            lock <= 1'b0;
            lost <= losing && active;
        end else begin
            lost <= 1'b0;
            saturated_q <= {saturated_q[14:0], saturated};
            if (!centred) begin
                centred_cycles_q <= '0;
            end else if (centred_cycles_q != 7'(LockCycles)) begin
                centred_cycles_q <= centred_cycles_q + 1'b1;
            end
            if (centred && centred_cycles_q == 7'(LockCycles - 1)) begin
                lock <= 1'b1;
            end
        end
    end

endmodule
