// Lawtick gain calibration and filter gains

`timescale 1ps / 1ps

module lawtick_gain (
    input  logic              ckref,
    input  logic              rst_n,

    // Filter gains from G
    input  logic [15:0]       gain,
    input  logic              gain_changed,
    input  logic [9:0]        kp_g,
    input  logic [9:0]        ki_g,
    output logic [10:0]       kp,
    output logic [11:0]       ki,
    output logic              gains_ready,

    // First estimate of G from the two-point count
    input  logic              estimate_start,
    input  logic [15:0]       kdco_count,
    input  logic [3:0]        ratio,
    input  logic [7:0]        tau_nominal,
    output logic              gain_load,
    output logic [15:0]       gain_value,

    // Open-loop sweeps
    input  logic              measure_start,
    input  logic              cancel,
    input  logic [4:0]        code,
    output logic              hold,
    output logic signed [7:0] offset,
    output logic              done,
    output logic              failed
);

    localparam logic [15:0] GainLow = 16'd1311;
    localparam logic [15:0] GainHigh = 16'd52429;
    localparam int SumTarget = 288;
    localparam int MaxSweeps = 48;
    localparam int MinCentred = 8;
    localparam int RecentreLimit = 255;

    // Scale Kp and Ki by G whenever G or LOOP changes
    logic recompute_q;
    logic gains_start_q;
    logic kp_busy;
    logic ki_busy;
    logic kp_done;
    logic ki_done;
    logic [11:0] kp_quotient;
    logic [11:0] ki_quotient;

    lawtick_divide #(
        .NumWidth(24),
        .DenWidth(16),
        .QuoWidth(12)
    ) kp_divide (
        .ckref,
        .rst_n,
        .start(gains_start_q),
        .numerator({1'b0, kp_g, 13'd0} + 24'(gain[15:1])),
        .denominator(gain),
        .busy(kp_busy),
        .done(kp_done),
        .quotient(kp_quotient)
    );

    lawtick_divide #(
        .NumWidth(24),
        .DenWidth(16),
        .QuoWidth(12)
    ) ki_divide (
        .ckref,
        .rst_n,
        .start(gains_start_q),
        .numerator({2'b0, ki_g, 12'd0} + 24'(gain[15:1])),
        .denominator(gain),
        .busy(ki_busy),
        .done(ki_done),
        .quotient(ki_quotient)
    );

    // The reset values hold the gains for the reset G, so a recompute is
    // needed only after a write. A write during a division starts it again.
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            recompute_q <= 1'b0;
            gains_start_q <= 1'b0;
            kp <= 11'd211;
            ki <= 12'd289;
        end else begin
            gains_start_q <= 1'b0;
            if (gain_changed) begin
                recompute_q <= 1'b1;
            end else if (recompute_q && !gains_start_q) begin
                recompute_q <= 1'b0;
                gains_start_q <= 1'b1;
            end
            if (kp_done) begin
                kp <= kp_quotient > 12'd2047 ? 11'd2047 : kp_quotient[10:0];
            end
            if (ki_done) begin
                ki <= ki_quotient;
            end
        end
    end

    assign gains_ready = !gain_changed && !recompute_q && !gains_start_q && !kp_busy && !ki_busy;

    // Calibration divider
    logic cal_start_q;
    logic [31:0] cal_numerator_q;
    logic [23:0] cal_denominator_q;
    logic cal_busy;
    logic cal_done;
    logic [15:0] cal_quotient;

    lawtick_divide #(
        .NumWidth(32),
        .DenWidth(24),
        .QuoWidth(16)
    ) cal_divide (
        .ckref,
        .rst_n,
        .start(cal_start_q),
        .numerator(cal_numerator_q),
        .denominator(cal_denominator_q),
        .busy(cal_busy),
        .done(cal_done),
        .quotient(cal_quotient)
    );

    typedef enum logic [3:0] {
        Idle,
        Estimate,
        SizeStep,
        SizeLength,
        SizeDither,
        Resize,
        Recentre,
        Dither,
        SweepFirst,
        SweepMiddle,
        SweepLast,
        Tail,
        Evaluate,
        Measure,
        Check
    } phase_t;

    phase_t phase_q;
    logic [5:0] step_q;
    logic [4:0] half_q;
    logic [5:0] sweep_q;
    logic [5:0] valid_q;
    logic [7:0] timer_q;
    logic [7:0] centred_q;
    logic [1:0] mark_q;
    logic [2:0] captured_q;
    logic [4:0] codes_q [4];
    logic saturated_q;
    logic signed [15:0] sum_q;
    logic signed [15:0] next_sum;
    logic [15:0] weight_q;
    logic [15:0] next_weight;
    logic [15:0] basis_q;
    logic [15:0] doubled_basis;
    logic [15:0] clamped_quotient;
    logic resized_q;
    logic [1:0] saturated_run_q;
    logic signed [8:0] metric;
    logic sign_negative;
    logic [2:0] dither_index;
    logic [6:0] dither_unit_q;
    logic [9:0] dither_cycles;
    logic [3:0] dither_magnitude;
    logic dither_down;
    logic saturated;
    logic [15:0] measured;
    logic [15:0] clamped_estimate;

    assign sign_negative = sweep_q[0];
    assign dither_index = sweep_q[2:0];
    assign dither_down = !dither_index[2];
    assign dither_magnitude = dither_index[2] ? {dither_index, 1'b0} - 4'd7 : 4'd7 - {dither_index, 1'b0};
    assign dither_cycles = (10'(dither_magnitude) * 10'(dither_unit_q) + 10'd16) >> 5;
    assign saturated = code == 5'd0 || code == 5'd16;
    assign metric = 9'sd2 * ($signed({4'd0, codes_q[2]}) - $signed({4'd0, codes_q[1]}))
                  - $signed({4'd0, codes_q[3]}) + $signed({4'd0, codes_q[0]});
    assign measured = cal_quotient;
    assign clamped_estimate = cal_quotient < GainLow ? GainLow
                            : cal_quotient > GainHigh ? GainHigh : cal_quotient;
    assign clamped_quotient = clamped_estimate;
    assign next_sum = sign_negative ? sum_q - 16'(metric) : sum_q + 16'(metric);
    assign next_weight = weight_q + 16'(step_q) * 16'(half_q);
    assign doubled_basis = basis_q > (GainHigh >> 1) ? GainHigh : basis_q << 1;

    // Start a division on the next cycle
    task automatic divide(input logic [31:0] numerator, input logic [23:0] denominator);
        cal_numerator_q <= numerator + 32'(denominator >> 1);
        cal_denominator_q <= denominator;
        cal_start_q <= 1'b1;
    endtask

    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            phase_q <= Idle;
            cal_start_q <= 1'b0;
            cal_numerator_q <= '0;
            cal_denominator_q <= '0;
            step_q <= '0;
            half_q <= '0;
            dither_unit_q <= '0;
            sweep_q <= '0;
            valid_q <= '0;
            timer_q <= '0;
            centred_q <= '0;
            mark_q <= '0;
            captured_q <= '0;
            for (int k = 0; k < 4; k++) begin
                codes_q[k] <= '0;
            end
            saturated_q <= 1'b0;
            sum_q <= '0;
            weight_q <= '0;
            basis_q <= '0;
            resized_q <= 1'b0;
            saturated_run_q <= '0;
            hold <= 1'b0;
            offset <= '0;
            gain_load <= 1'b0;
            gain_value <= '0;
            done <= 1'b0;
            failed <= 1'b0;
        end else begin
            cal_start_q <= 1'b0;
            gain_load <= 1'b0;
            done <= 1'b0;
            mark_q <= {mark_q[0], 1'b0};

            // Read the code two edges after each segment boundary
            // The filter takes a new offset one edge after the boundary, and the
            // code of that edge's sample is read one edge later.
            if (mark_q[1]) begin
                codes_q[captured_q[1:0]] <= code;
                captured_q <= captured_q + 1'b1;
            end

            if (cancel) begin
                phase_q <= Idle;
                hold <= 1'b0;
                offset <= '0;
            end else case (phase_q)
                Idle: begin
                    if (estimate_start) begin
                        failed <= 1'b0;
                        divide(32'(kdco_count) * 32'd256000,
                               24'(ratio) * 24'(tau_nominal));
                        phase_q <= Estimate;
                    end else if (measure_start) begin
                        failed <= 1'b0;
                        sweep_q <= '0;
                        valid_q <= '0;
                        sum_q <= '0;
                        weight_q <= '0;
                        basis_q <= gain;
                        resized_q <= 1'b0;
                        saturated_run_q <= '0;
                        divide(32'd32768, 24'(gain));
                        phase_q <= SizeStep;
                    end
                end

                // Load the estimate, limited to the accepted range of G
                Estimate: begin
                    if (cal_done) begin
                        gain_value <= clamped_estimate;
                        gain_load <= 1'b1;
                        done <= 1'b1;
                        phase_q <= Idle;
                    end
                end

                // Size the step to half a TDC step a cycle, at least 2 codes
                SizeStep: begin
                    if (cal_done) begin
                        step_q <= cal_quotient < 16'd2 ? 6'd2 : cal_quotient > 16'd63 ? 6'd63 : 6'(cal_quotient);
                        divide(resized_q ? 32'd262144 : 32'd212992, 24'(basis_q) * 24'(cal_quotient < 16'd2 ? 16'd2
                                                          : cal_quotient > 16'd63 ? 16'd63 : cal_quotient));
                        phase_q <= SizeLength;
                    end
                end

                // Size the segments to 3.25 TDC steps each side of the centre, 4 once resized
                SizeLength: begin
                    if (cal_done) begin
                        half_q <= cal_quotient < 16'd2 ? 5'd2 : cal_quotient > 16'd16 ? 5'd16 : 5'(cal_quotient);
                        divide(32'd262144, 24'(basis_q));
                        phase_q <= SizeDither;
                    end
                end

                // Find the cycles at one code that move the phase by a quarter step, in 1/16
                SizeDither: begin
                    if (cal_done) begin
                        dither_unit_q <= cal_quotient > 16'd64 ? 7'd64 : 7'(cal_quotient);
                        timer_q <= '0;
                        centred_q <= '0;
                        phase_q <= Recentre;
                    end
                end

                // Size the sweeps again from the first four
                Resize: begin
                    if (cal_done) begin
                        basis_q <= clamped_quotient;
                        divide(32'd32768, 24'(clamped_quotient));
                        phase_q <= SizeStep;
                    end
                end

                // Re-centre in closed loop
                Recentre: begin
                    hold <= 1'b0;
                    timer_q <= timer_q + 1'b1;
                    centred_q <= (code >= 5'd7 && code <= 5'd9) ? centred_q + 1'b1 : '0;
                    if (timer_q == 8'(RecentreLimit) || centred_q >= 8'(MinCentred)) begin
                        hold <= 1'b1;
                        captured_q <= '0;
                        saturated_q <= 1'b0;
                        if (dither_cycles == '0) begin
                            offset <= sign_negative ? 8'(step_q) : -8'(step_q);
                            mark_q <= 2'b01;
                            timer_q <= 8'(half_q - 1'b1);
                            phase_q <= SweepFirst;
                        end else begin
                            offset <= (sign_negative ^ dither_down) ? -8'sd1 : 8'sd1;
                            timer_q <= 8'(dither_cycles - 1'b1);
                            phase_q <= Dither;
                        end
                    end
                end

                // Move the start to one of eight points a quarter step apart
                // Sweeps that start from the same point inside a code would
                // repeat the same quantisation error. The points lie from -0.875
                // to +0.875 steps about the re-centred phase, closer below
                // G = 0.0625 because a quarter step is limited to 4 cycles.
                Dither: begin
                    if (timer_q == '0) begin
                        offset <= sign_negative ? 8'(step_q) : -8'(step_q);
                        mark_q <= 2'b01;
                        timer_q <= 8'(half_q - 1'b1);
                        phase_q <= SweepFirst;
                    end else begin
                        timer_q <= timer_q - 1'b1;
                    end
                end

                // Run the three segments, noting any saturated code
                SweepFirst: begin
                    saturated_q <= saturated_q | saturated;
                    if (timer_q == '0) begin
                        offset <= sign_negative ? -8'(step_q) : 8'(step_q);
                        mark_q <= 2'b01;
                        timer_q <= 8'({half_q, 1'b0} - 1'b1);
                        phase_q <= SweepMiddle;
                    end else begin
                        timer_q <= timer_q - 1'b1;
                    end
                end

                SweepMiddle: begin
                    saturated_q <= saturated_q | saturated;
                    if (timer_q == '0) begin
                        offset <= sign_negative ? 8'(step_q) : -8'(step_q);
                        mark_q <= 2'b01;
                        timer_q <= 8'(half_q - 1'b1);
                        phase_q <= SweepLast;
                    end else begin
                        timer_q <= timer_q - 1'b1;
                    end
                end

                SweepLast: begin
                    saturated_q <= saturated_q | saturated;
                    if (timer_q == '0) begin
                        hold <= 1'b0;
                        offset <= '0;
                        mark_q <= 2'b01;
                        phase_q <= Tail;
                    end else begin
                        timer_q <= timer_q - 1'b1;
                    end
                end

                // Wait for the last code
                Tail: begin
                    saturated_q <= saturated_q | saturated;
                    if (captured_q == 3'd4) begin
                        phase_q <= Evaluate;
                    end
                end

                // Keep unsaturated sweeps, and stop at enough steps or too many sweeps
                // The estimate from Kdco and the nominal tau can be far off, so
                // the sweeps are sized again from the first four kept ones, and
                // made half as long after four saturated ones in a row.
                Evaluate: begin
                    sweep_q <= sweep_q + 1'b1;
                    timer_q <= '0;
                    centred_q <= '0;
                    if (!saturated_q) begin
                        valid_q <= valid_q + 1'b1;
                        sum_q <= next_sum;
                        weight_q <= next_weight;
                        saturated_run_q <= '0;
                    end else begin
                        saturated_run_q <= saturated_run_q + 1'b1;
                    end
                    if (!saturated_q && next_sum >= 16'(SumTarget)) begin
                        phase_q <= Measure;
                    end else if (sweep_q == 6'(MaxSweeps - 1)) begin
                        failed <= 1'b1;
                        done <= 1'b1;
                        phase_q <= Idle;
                    end else if (!saturated_q && !resized_q && valid_q == 6'd3 && next_sum > 0) begin
                        resized_q <= 1'b1;
                        divide({next_sum, 16'd0}, {6'd0, next_weight, 2'd0});
                        phase_q <= Resize;
                    end else if (saturated_q && saturated_run_q == 2'd3) begin
                        basis_q <= doubled_basis;
                        divide(32'd32768, 24'(doubled_basis));
                        phase_q <= SizeStep;
                    end else begin
                        phase_q <= Recentre;
                    end
                end

                // Divide the steps by four times the sum of step times half length
                Measure: begin
                    divide({sum_q, 16'd0}, {6'd0, weight_q, 2'd0});
                    phase_q <= Check;
                end

                default: begin
                    if (cal_done) begin
                        if (measured < GainLow || measured > GainHigh) begin
                            failed <= 1'b1;
                        end else begin
                            gain_value <= measured;
                            gain_load <= 1'b1;
                        end
                        done <= 1'b1;
                        phase_q <= Idle;
                    end
                end
            endcase
        end
    end


endmodule
