// Lawtick register block

`timescale 1ps / 1ps

module lawtick_regs (
    input  logic        ckref,
    input  logic        rst_n,

    // Register bus
    input  logic        bus_write,
    input  logic [2:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,

    // CTRL
    output logic        enable,
    output logic        manual,
    output logic        preset,
    output logic        restart,
    output logic [3:0]  ratio,
    output logic [7:0]  hold_cycles,

    // GAIN and LOOP
    output logic [15:0] gain,
    output logic        gain_written,
    input  logic        gain_load,
    input  logic [15:0] gain_value,
    input  logic [15:0] kdco_count,
    output logic [9:0]  kp_g,
    output logic [9:0]  ki_g,
    output logic [7:0]  tau_nominal,
    output logic        loop_written,

    // MANUAL
    output logic [9:0]  manual_fine,
    output logic [4:0]  manual_band,
    output logic        manual_gate,

    // STATUS and CODES
    input  logic [3:0]  state,
    input  logic        lock,
    input  logic        cal_failed,
    input  logic [1:0]  fail_cause,
    input  logic        gate_en,
    input  logic        dco_en,
    input  logic        bias_en,
    input  logic        gains_ready,
    input  logic [7:0]  loss_count,
    input  logic [9:0]  fine,
    input  logic [4:0]  band,
    input  logic [4:0]  code
);

    localparam logic [2:0] AddrCtrl = 3'd0;
    localparam logic [2:0] AddrStatus = 3'd1;
    localparam logic [2:0] AddrCodes = 3'd2;
    localparam logic [2:0] AddrGain = 3'd3;
    localparam logic [2:0] AddrLoop = 3'd4;
    localparam logic [2:0] AddrManual = 3'd5;

    logic [3:0] written_ratio;
    logic ratio_valid;

    assign written_ratio = bus_wdata[7:4];
    assign ratio_valid = written_ratio >= 4'd6 && written_ratio <= 4'd12;

    // Take writes
    // A ratio outside 6 to 12 is not taken, while the other CTRL fields are.
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            manual <= 1'b0;
            preset <= 1'b0;
            restart <= 1'b0;
            ratio <= 4'd12;
            hold_cycles <= 8'd16;
            gain <= 16'd11141;
            gain_written <= 1'b0;
            kp_g <= 10'd287;
            ki_g <= 10'd786;
            tau_nominal <= 8'd50;
            loop_written <= 1'b0;
            manual_fine <= 10'd512;
            manual_band <= 5'd16;
            manual_gate <= 1'b0;
        end else begin
            restart <= 1'b0;
            gain_written <= 1'b0;
            loop_written <= 1'b0;
            if (bus_write) begin
                case (bus_addr)
                    AddrCtrl: begin
                        enable <= bus_wdata[0];
                        manual <= bus_wdata[1];
                        preset <= bus_wdata[2];
                        restart <= bus_wdata[3];
                        if (ratio_valid) begin
                            ratio <= written_ratio;
                        end
                        hold_cycles <= bus_wdata[15:8];
                    end
                    AddrGain: begin
                        gain <= bus_wdata[15:0];
                        gain_written <= 1'b1;
                    end
                    AddrLoop: begin
                        kp_g <= bus_wdata[9:0];
                        ki_g <= bus_wdata[19:10];
                        tau_nominal <= bus_wdata[27:20];
                        loop_written <= 1'b1;
                    end
                    AddrManual: begin
                        manual_fine <= bus_wdata[9:0];
                        manual_band <= bus_wdata[20:16];
                        manual_gate <= bus_wdata[24];
                    end
                    default: ;
                endcase
            end

            // Give the G from calibration priority over a bus write
            if (gain_load) begin
                gain <= gain_value;
            end
        end
    end

    // Read any register
    always_comb begin
        case (bus_addr)
            AddrCtrl:   bus_rdata = {16'd0, hold_cycles, ratio, 1'b0, preset, manual, enable};
            AddrStatus: bus_rdata = {8'd0, loss_count, 4'd0, gains_ready, bias_en, dco_en, gate_en,
                                     fail_cause, cal_failed, lock, state};
            AddrCodes:  bus_rdata = {3'd0, code, 3'd0, band, 6'd0, fine};
            AddrGain:   bus_rdata = {kdco_count, gain};
            AddrLoop:   bus_rdata = {4'd0, tau_nominal, ki_g, kp_g};
            AddrManual: bus_rdata = {7'd0, manual_gate, 3'd0, manual_band, 6'd0, manual_fine};
            default:    bus_rdata = '0;
        endcase
    end

endmodule
