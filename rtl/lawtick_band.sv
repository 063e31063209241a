// Lawtick band search and two-point count

`timescale 1ps / 1ps

module lawtick_band (
    input  logic        ckref,
    input  logic        rst_n,
    input  logic        div,
    input  logic        start,
    input  logic        cancel,
    input  logic [3:0]  ratio,
    output logic [4:0]  band,
    output logic [9:0]  fine,
    output logic        done,
    output logic        failed,
    output logic [9:0]  fine_target,
    output logic [15:0] kdco_count,
    output logic [11:0] div_count
);

    localparam int CountWidth = 12;
    localparam int SettleCycles = 8;
    localparam int ShortWindow = 64;
    localparam int LongWindow = 256;
    localparam logic [9:0] LowPoint = 10'd320;
    localparam logic [9:0] HighPoint = 10'd704;
    localparam logic [9:0] MidCode = 10'd512;
    localparam int FineMargin = 8;

    typedef enum logic [3:0] {
        Idle,
        Settle,
        Window,
        SarDecide,
        BracketDecide,
        PointDecide,
        Divide,
        DivideWait,
        Finish
    } phase_t;

    typedef enum logic [2:0] {
        StepSar,
        StepLower,
        StepUpper,
        StepLowPoint,
        StepHighPoint
    } step_t;

    // Gray counter on DIV
    logic [CountWidth-1:0] div_binary_q;
    logic [CountWidth-1:0] div_gray_q;

    always_ff @(posedge div or negedge rst_n) begin
        if (!rst_n) begin
            div_binary_q <= '0;
            div_gray_q <= '0;
        end else begin
            div_binary_q <= div_binary_q + 1'b1;
            div_gray_q <= (div_binary_q + 1'b1) ^ ((div_binary_q + 1'b1) >> 1);
        end
    end

    // Synchronise to CKREF and decode
    logic [CountWidth-1:0] sync_first_q;
    logic [CountWidth-1:0] sync_second_q;

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            sync_first_q <= '0;
            sync_second_q <= '0;
        end else begin
            sync_first_q <= div_gray_q;
            sync_second_q <= sync_first_q;
        end
    end

    assign div_count[CountWidth-1] = sync_second_q[CountWidth-1];
    for (genvar k = 0; k < CountWidth - 1; k++) begin : gray_decode
        assign div_count[k] = div_count[k + 1] ^ sync_second_q[k];
    end

    // Search state
    phase_t phase_q;
    step_t step_q;
    logic [8:0] timer_q;
    logic long_q;
    logic [CountWidth-1:0] start_count_q;
    logic [CountWidth-1:0] count;
    logic [4:0] result_q;
    logic [4:0] mask_q;
    logic [4:0] lower_q;
    logic [CountWidth-1:0] lower_count_q;
    logic [CountWidth-1:0] upper_count_q;
    logic [CountWidth-1:0] low_point_q;
    logic [CountWidth-1:0] mid_point_q;
    logic [CountWidth-1:0] window_count_q;
    logic signed [19:0] offset_q;

    // Compare twelve counts with the window times the ratio
    logic signed [17:0] scaled;
    logic signed [17:0] target;
    logic signed [17:0] lower_distance;
    logic signed [17:0] upper_distance;
    logic signed [17:0] lower_error;
    logic signed [17:0] upper_error;

    assign count = div_count - start_count_q;
    assign scaled = $signed({6'd0, window_count_q}) * 18'sd12;
    assign target = long_q ? $signed({6'd0, ratio, 8'd0}) : $signed({8'd0, ratio, 6'd0});
    assign lower_error = $signed({6'd0, lower_count_q}) * 18'sd12 - target;
    assign upper_error = $signed({6'd0, upper_count_q}) * 18'sd12 - target;
    assign lower_distance = lower_error < 0 ? -lower_error : lower_error;
    assign upper_distance = upper_error < 0 ? -upper_error : upper_error;

    // Fit a line through the counts at the two points and at mid-code
    // The slope comes from the two points alone. The mean of the three counts
    // sits at mid-code, and it has a third of the quantisation of one count.
    logic signed [13:0] slope;
    logic [13:0] slope_sum;
    logic [24:0] divide_numerator;
    logic divide_start_q;
    logic divide_busy;
    logic divide_done;
    logic [10:0] divide_quotient;
    logic signed [13:0] target_code;

    assign slope = $signed({2'b00, window_count_q}) - $signed({2'b00, low_point_q});
    assign slope_sum = 14'(kdco_count) * 14'd3;
    assign divide_numerator = 25'((offset_q < 0 ? -offset_q : offset_q) * 32) + 25'(slope_sum[13:1]);
    assign target_code = offset_q < 0 ? $signed({4'd0, MidCode}) - $signed({3'd0, divide_quotient})
                                      : $signed({4'd0, MidCode}) + $signed({3'd0, divide_quotient});

    lawtick_divide #(
        .NumWidth(25),
        .DenWidth(14),
        .QuoWidth(11)
    ) extrapolate (
        .ckref,
        .rst_n,
        .start(divide_start_q),
        .numerator(divide_numerator),
        .denominator(slope_sum),
        .busy(divide_busy),
        .done(divide_done),
        .quotient(divide_quotient)
    );

    // Begin a count at the codes on the outputs
    task automatic begin_count(input step_t step, input logic long_window);
        step_q <= step;
        long_q <= long_window;
        timer_q <= 9'(SettleCycles - 1);
        phase_q <= Settle;
    endtask

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            phase_q <= Idle;
            step_q <= StepSar;
            timer_q <= '0;
            long_q <= 1'b0;
            start_count_q <= '0;
            result_q <= '0;
            mask_q <= '0;
            lower_q <= '0;
            lower_count_q <= '0;
            upper_count_q <= '0;
            low_point_q <= '0;
            mid_point_q <= '0;
            window_count_q <= '0;
            offset_q <= '0;
            band <= 5'd16;
            fine <= MidCode;
            done <= 1'b0;
            failed <= 1'b0;
            fine_target <= MidCode;
            kdco_count <= '0;
            divide_start_q <= 1'b0;
        end else begin
            done <= 1'b0;
            divide_start_q <= 1'b0;
            if (cancel) begin
                phase_q <= Idle;
            end else case (phase_q)
                Idle: begin
                    if (start) begin
                        failed <= 1'b0;
                        result_q <= '0;
                        mask_q <= 5'b10000;
                        band <= 5'b10000;
                        fine <= MidCode;
                        begin_count(StepSar, 1'b0);
                    end
                end

                // Wait for the codes and the ratio to settle
                Settle: begin
                    if (timer_q == '0) begin
                        start_count_q <= div_count;
                        timer_q <= long_q ? 9'(LongWindow - 1) : 9'(ShortWindow - 1);
                        phase_q <= Window;
                    end else begin
                        timer_q <= timer_q - 1'b1;
                    end
                end

                // Count DIV edges over the window
                Window: begin
                    if (timer_q == '0) begin
                        window_count_q <= count;
                        case (step_q)
                            StepSar: phase_q <= SarDecide;
                            StepLower: begin
                                lower_count_q <= count;
                                phase_q <= BracketDecide;
                            end
                            StepUpper: begin
                                upper_count_q <= count;
                                phase_q <= BracketDecide;
                            end
                            StepLowPoint: begin
                                low_point_q <= count;
                                fine <= HighPoint;
                                begin_count(StepHighPoint, 1'b1);
                            end
                            default: phase_q <= PointDecide;
                        endcase
                    end else begin
                        timer_q <= timer_q - 1'b1;
                    end
                end

                // Keep the trial bit when the band is not above the target
                SarDecide: begin
                    if (scaled <= target) begin
                        result_q <= result_q | mask_q;
                    end
                    if (mask_q == 5'b00001) begin
                        lower_q <= (scaled <= target && (result_q | mask_q) == 5'd31) ? 5'd30
                                 : (scaled <= target) ? (result_q | mask_q) : result_q;
                        band <= (scaled <= target && (result_q | mask_q) == 5'd31) ? 5'd30
                              : (scaled <= target) ? (result_q | mask_q) : result_q;
                        lower_count_q <= '0;
                        upper_count_q <= '0;
                        begin_count(StepLower, 1'b1);
                    end else begin
                        mask_q <= mask_q >> 1;
                        band <= ((scaled <= target) ? (result_q | mask_q) : result_q) | (mask_q >> 1);
                        begin_count(StepSar, 1'b0);
                    end
                end

                // Move the pair until it brackets the target, then keep the nearer band
                // A tie keeps the lower band.
                BracketDecide: begin
                    if (step_q == StepLower && upper_count_q == '0) begin
                        band <= lower_q + 1'b1;
                        begin_count(StepUpper, 1'b1);
                    end else if (lower_error > 0 && lower_q != 5'd0) begin
                        lower_q <= lower_q - 1'b1;
                        upper_count_q <= lower_count_q;
                        band <= lower_q - 1'b1;
                        begin_count(StepLower, 1'b1);
                    end else if (upper_error < 0 && lower_q != 5'd30) begin
                        lower_q <= lower_q + 1'b1;
                        lower_count_q <= upper_count_q;
                        band <= lower_q + 5'd2;
                        begin_count(StepUpper, 1'b1);
                    end else begin
                        band <= (upper_distance < lower_distance) ? lower_q + 1'b1 : lower_q;
                        mid_point_q <= (upper_distance < lower_distance) ? upper_count_q : lower_count_q;
                        fine <= LowPoint;
                        begin_count(StepLowPoint, 1'b1);
                    end
                end

                // Find Kdco and the distance of the target from mid-code
                PointDecide: begin
                    kdco_count <= 16'($signed(slope));
                    offset_q <= $signed({6'd0, ratio, 10'd0}) - $signed({6'd0, ratio, 8'd0})
                              - ($signed({8'd0, low_point_q}) + $signed({8'd0, mid_point_q})
                                 + $signed({8'd0, window_count_q})) * 20'sd12;
                    fine <= MidCode;
                    if (slope <= 0) begin
                        failed <= 1'b1;
                        done <= 1'b1;
                        phase_q <= Idle;
                    end else begin
                        phase_q <= Divide;
                    end
                end

                Divide: begin
                    divide_start_q <= 1'b1;
                    phase_q <= DivideWait;
                end

                DivideWait: begin
                    if (divide_done) begin
                        phase_q <= Finish;
                    end
                end

                // Accept a target code inside the fine range only
                default: begin
                    if (target_code < FineMargin || target_code > 1023 - FineMargin) begin
                        failed <= 1'b1;
                    end else begin
                        fine_target <= 10'(target_code);
                    end
                    done <= 1'b1;
                    phase_q <= Idle;
                end
            endcase
        end
    end


endmodule
