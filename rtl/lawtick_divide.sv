// Lawtick sequential divider

`timescale 1ps / 1ps

module lawtick_divide #(
    parameter int NumWidth = 32,
    parameter int DenWidth = 16,
    parameter int QuoWidth = 16
) (
    input  logic                ckref,
    input  logic                rst_n,
    input  logic                start,
    input  logic [NumWidth-1:0] numerator,
    input  logic [DenWidth-1:0] denominator,
    output logic                busy,
    output logic                done,
    output logic [QuoWidth-1:0] quotient
);

    localparam int Width = (NumWidth > DenWidth + QuoWidth ? NumWidth : DenWidth + QuoWidth) + 1;
    localparam int BitWidth = $clog2(QuoWidth + 1);

    logic [Width-1:0] remainder_q;
    logic [Width-1:0] divisor_q;
    logic [BitWidth-1:0] bit_q;
    logic checking_q;

    // Restore one quotient bit per cycle, after one cycle that checks for overflow
    // A quotient that does not fit (or a zero denominator) reads as all ones.
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            remainder_q <= '0;
            divisor_q <= '0;
            bit_q <= '0;
            checking_q <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            quotient <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder_q <= Width'(numerator);
                divisor_q <= Width'(denominator) << QuoWidth;
                bit_q <= BitWidth'(QuoWidth);
                checking_q <= 1'b1;
                busy <= 1'b1;
                quotient <= '0;
            end else if (busy) begin
                if (checking_q) begin
                    checking_q <= 1'b0;
                    if (remainder_q >= divisor_q) begin
                        quotient <= '1;
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                    divisor_q <= divisor_q >> 1;
                end else begin
                    if (remainder_q >= divisor_q) begin
                        remainder_q <= remainder_q - divisor_q;
                        quotient <= (quotient << 1) | QuoWidth'(1);
                    end else begin
                        quotient <= quotient << 1;
                    end
                    divisor_q <= divisor_q >> 1;
                    bit_q <= bit_q - 1'b1;
                    if (bit_q == BitWidth'(1)) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
