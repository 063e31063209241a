// Lawtick sequencer

`timescale 1ps / 1ps

module lawtick_seq (
    input  logic       ckref,
    input  logic       rst_n,

    // Settings
    input  logic       enable,
    input  logic       manual,
    input  logic       preset,
    input  logic       restart,
    input  logic [3:0] ratio,
    input  logic [7:0] hold_cycles,
    input  logic [9:0] manual_fine,
    input  logic [4:0] manual_band,
    input  logic       manual_gate,

    // Band search
    output logic       band_start,
    output logic       band_cancel,
    input  logic       band_done,
    input  logic       band_failed,
    input  logic [4:0] search_band,
    input  logic [9:0] search_fine,
    input  logic [9:0] fine_target,

    // Gain calibration
    input  logic       gains_ready,
    output logic       estimate_start,
    output logic       measure_start,
    output logic       gain_cancel,
    input  logic       gain_done,
    input  logic       gain_failed,

    // Loop and lock
    input  logic [4:0] code,
    input  logic       lock,
    input  logic       lost,
    output logic       lock_active,
    output logic       closed,
    output logic       run,
    output logic       freeze,
    output logic [9:0] preset_fine,

    // Analog controls
    output logic       bias_en,
    output logic       dco_en,
    output logic       div_rstb,
    output logic       gate_en,
    output logic [3:0] div_n,
    output logic [4:0] band,
    output logic [9:0] open_fine,

    // Status
    output logic [3:0] state,
    output logic       cal_failed,
    output logic [1:0] fail_cause,
    output logic [7:0] loss_count
);

    typedef enum logic [3:0] {
        Off = 4'd0,
        Bias = 4'd1,
        Search = 4'd2,
        Acquire = 4'd3,
        Measure = 4'd4,
        Locking = 4'd5,
        Locked = 4'd6,
        Failed = 4'd7,
        Manual = 4'd8,
        Hold = 4'd9,
        Stop = 4'd10
    } state_t;

    localparam logic [1:0] CauseBand = 2'd1;
    localparam logic [1:0] CauseGain = 2'd2;
    localparam logic [1:0] CauseTimeout = 2'd3;
    localparam int BiasCycles = 250;
    localparam int StopCycles = 3;
    localparam int CentredCycles = 32;
    localparam int AcquireLimit = 4095;
    localparam int LockingLimit = 8191;
    localparam logic [3:0] SearchRatio = 4'd12;

    state_t state_q;
    state_t state_d;
    state_t after_stop_q;
    state_t after_stop_d;
    logic [12:0] timer_q;
    logic [12:0] timer_d;
    logic [5:0] centred_q;
    logic [5:0] centred_d;
    logic estimated_q;
    logic estimated_d;
    logic started_q;
    logic started_d;
    logic preset_mode_q;
    logic preset_mode_d;
    logic manual_mode_q;
    logic manual_mode_d;
    logic [3:0] ratio_q;
    logic [3:0] ratio_d;
    logic [4:0] kept_band_q;
    logic [4:0] kept_band_d;
    logic [9:0] preset_fine_d;
    logic [4:0] stop_band_q;
    logic [9:0] stop_fine_q;
    logic [3:0] div_n_q;
    logic [3:0] div_n_d;
    logic div_run_q;
    logic div_restart_q;
    logic div_held_q;
    logic [1:0] cause_d;
    logic [7:0] loss_count_d;
    logic closed_d;
    logic run_d;
    logic dco_on;
    logic running;
    logic centred;
    logic mode_changed;

    assign centred = code >= 5'd7 && code <= 5'd9;
    assign dco_on = state_q != Off && state_q != Bias && state_q != Failed;
    assign running = state_q != Off;
    assign mode_changed = manual != manual_mode_q || (preset && !manual) != preset_mode_q;

    // Next state
    always_comb begin
        state_d = state_q;
        after_stop_d = after_stop_q;
        timer_d = timer_q == '0 ? '0 : timer_q - 1'b1;
        centred_d = centred_q;
        estimated_d = estimated_q;
        started_d = started_q;
        preset_mode_d = preset_mode_q;
        manual_mode_d = manual_mode_q;
        ratio_d = ratio_q;
        kept_band_d = kept_band_q;
        preset_fine_d = preset_fine;
        cause_d = fail_cause;
        loss_count_d = loss_count;

        if (running && !enable) begin
            // Close the gate first, then stop the DCO
            if (dco_on && state_q != Stop) begin
                state_d = Stop;
                timer_d = 13'(StopCycles - 1);
            end else if (!dco_on || timer_q == '0) begin
                state_d = Off;
            end
            after_stop_d = Off;
        end else if (running && (restart || mode_changed)) begin
            // Start again in the mode written, with BIAS_EN kept high
            // A one-cycle drop of BIAS_EN would half clear the bias timer.
            preset_mode_d = preset && !manual;
            manual_mode_d = manual;
            if (dco_on && state_q != Stop) begin
                state_d = Stop;
                timer_d = 13'(StopCycles - 1);
            end else if (!dco_on) begin
                // A preset start within the bias wait keeps what is left of it
                state_d = Bias;
                if (!(preset && !manual)) begin
                    timer_d = 13'(BiasCycles - 1);
                end else if (state_q != Bias) begin
                    timer_d = '0;
                end
                cause_d = '0;
            end
            after_stop_d = Bias;
        end else if (running && ratio != ratio_q && state_q != Stop) begin
            // Repeat calibration at a new ratio without the bias wait
            ratio_d = ratio;
            if (state_q == Failed) begin
                state_d = Bias;
                timer_d = preset_mode_q ? '0 : 13'(BiasCycles - 1);
                cause_d = '0;
            end else if (state_q != Manual && state_q != Bias) begin
                state_d = Stop;
                timer_d = 13'(StopCycles - 1);
                after_stop_d = Search;
                if (preset_mode_q) begin
                    after_stop_d = Hold;
                end
            end
        end else begin
            case (state_q)
                // Every start from Off waits for the bias, preset mode too
                // A DCO started on a weak comparator tail can latch into a
                // state with both steering switches off and rest there.
                Off: begin
                    if (enable) begin
                        preset_mode_d = preset && !manual;
                        manual_mode_d = manual;
                        ratio_d = ratio;
                        cause_d = '0;
                        state_d = Bias;
                        timer_d = 13'(BiasCycles - 1);
                    end
                end

                Bias: begin
                    if (timer_q == '0 && manual_mode_q) begin
                        state_d = Manual;
                    end else if (timer_q == '0 && preset_mode_q) begin
                        state_d = Hold;
                        kept_band_d = manual_band;
                        preset_fine_d = manual_fine;
                        timer_d = hold_cycles == '0 ? 13'd1 : 13'(hold_cycles);
                    end else if (timer_q == '0) begin
                        state_d = Search;
                    end
                end

                Search: begin
                    if (band_done) begin
                        if (band_failed) begin
                            state_d = Stop;
                            timer_d = 13'(StopCycles - 1);
                            after_stop_d = Failed;
                            cause_d = CauseBand;
                        end else if (ratio_q != SearchRatio) begin
                            // Hold the search codes for one cycle while DIV_N moves
                            state_d = Stop;
                            timer_d = '0;
                            after_stop_d = Acquire;
                            kept_band_d = search_band;
                            preset_fine_d = fine_target;
                        end else begin
                            state_d = Acquire;
                            kept_band_d = search_band;
                            preset_fine_d = fine_target;
                            timer_d = 13'(AcquireLimit);
                            estimated_d = 1'b0;
                            started_d = 1'b0;
                            centred_d = '0;
                        end
                    end
                end

                // Close the loop with the estimated gains, then wait until centred
                Acquire: begin
                    if (gain_done) begin
                        estimated_d = 1'b1;
                    end
                    if (estimated_q && gains_ready) begin
                        started_d = 1'b1;
                    end
                    if (started_q) begin
                        centred_d = centred ? centred_q + 1'b1 : '0;
                    end
                    if (started_q && centred_q == 6'(CentredCycles - 1) && centred) begin
                        state_d = Measure;
                    end else if (timer_q == '0) begin
                        state_d = Stop;
                        timer_d = 13'(StopCycles - 1);
                        after_stop_d = Failed;
                        cause_d = CauseTimeout;
                    end
                end

                Measure: begin
                    if (gain_done) begin
                        if (gain_failed) begin
                            state_d = Stop;
                            timer_d = 13'(StopCycles - 1);
                            after_stop_d = Failed;
                            cause_d = CauseGain;
                        end else begin
                            state_d = Locking;
                            timer_d = 13'(LockingLimit);
                        end
                    end
                end

                Locking: begin
                    if (lock) begin
                        state_d = Locked;
                    end else if (timer_q == '0) begin
                        state_d = Stop;
                        timer_d = 13'(StopCycles - 1);
                        after_stop_d = Failed;
                        cause_d = CauseTimeout;
                    end
                end

                // On loss of lock, calibrate again, or in preset mode wait for lock again
                Locked: begin
                    if (lost) begin
                        loss_count_d = loss_count == 8'hff ? loss_count : loss_count + 1'b1;
                        if (preset_mode_q) begin
                            state_d = Locking;
                            timer_d = 13'(LockingLimit);
                        end else begin
                            state_d = Stop;
                            timer_d = 13'(StopCycles - 1);
                            after_stop_d = Search;
                        end
                    end
                end

                Hold: begin
                    if (run) begin
                        state_d = Locking;
                        timer_d = 13'(LockingLimit);
                    end
                end

                // Take a preset ratio change's codes from MANUAL
                Stop: begin
                    if (timer_q == '0) begin
                        state_d = after_stop_q;
                        if (after_stop_q == Hold) begin
                            kept_band_d = manual_band;
                            preset_fine_d = manual_fine;
                            timer_d = hold_cycles == '0 ? 13'd1 : 13'(hold_cycles);
                        end else if (after_stop_q == Bias) begin
                            timer_d = preset_mode_q ? '0 : 13'(BiasCycles - 1);
                            cause_d = '0;
                        end else if (after_stop_q == Acquire) begin
                            timer_d = 13'(AcquireLimit);
                            estimated_d = 1'b0;
                            started_d = 1'b0;
                            centred_d = '0;
                        end
                    end
                end

                default: ;
            endcase
        end

        // Ratio for the divider
        // A change on the way out of Stop is taken in the last Stop cycle, so
        // that DIV_N moves before the codes do.
        div_n_d = div_n_q;
        if (state_d == Stop && timer_d == '0
                && (after_stop_d == Search || after_stop_d == Hold || after_stop_d == Acquire)) begin
            div_n_d = after_stop_d == Search ? SearchRatio : ratio_d;
        end else if (state_d == Search) begin
            div_n_d = SearchRatio;
        end else if (state_d != Stop) begin
            div_n_d = ratio_d;
        end

        closed_d = state_d == Hold || state_d == Acquire || state_d == Measure
                || state_d == Locking || state_d == Locked || (state_d == Stop && closed);
        run_d = state_d == Measure || state_d == Locking || state_d == Locked
             || (state_d == Acquire && started_d) || (state_d == Stop && run)
             || (state_d == Hold && timer_d <= 13'd1 && gains_ready);
    end

    // State and registered controls
    always_ff @(posedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            state_q <= Off;
            after_stop_q <= Off;
            timer_q <= '0;
            centred_q <= '0;
            estimated_q <= 1'b0;
            started_q <= 1'b0;
            preset_mode_q <= 1'b0;
            manual_mode_q <= 1'b0;
            ratio_q <= 4'd12;
            // The slowest codes: a reset while the DCO runs lets its pulse in
            // flight, and at most one more, finish at these codes before the
            // DCO parks CK low, so they must never shorten a pulse
            kept_band_q <= 5'd0;
            preset_fine <= 10'd0;
            stop_band_q <= 5'd0;
            stop_fine_q <= 10'd0;
            fail_cause <= '0;
            loss_count <= '0;
            closed <= 1'b0;
            run <= 1'b0;
            band_start <= 1'b0;
            estimate_start <= 1'b0;
            measure_start <= 1'b0;
            bias_en <= 1'b0;
            dco_en <= 1'b0;
            div_run_q <= 1'b0;
            div_restart_q <= 1'b0;
            gate_en <= 1'b0;
            div_n_q <= 4'd12;
        end else begin
            state_q <= state_d;
            after_stop_q <= after_stop_d;
            timer_q <= timer_d;
            centred_q <= centred_d;
            estimated_q <= estimated_d;
            started_q <= started_d;
            preset_mode_q <= preset_mode_d;
            manual_mode_q <= manual_mode_d;
            ratio_q <= ratio_d;
            kept_band_q <= kept_band_d;
            preset_fine <= preset_fine_d;
            if (state_d == Stop && state_q != Stop) begin
                stop_band_q <= band;
                stop_fine_q <= open_fine;
            end
            fail_cause <= cause_d;
            loss_count <= loss_count_d;
            closed <= closed_d;
            run <= run_d;
            band_start <= state_d == Search && state_q != Search;
            estimate_start <= state_d == Acquire && state_q != Acquire;
            measure_start <= state_d == Measure && state_q != Measure;
            bias_en <= state_d != Off;
            dco_en <= state_d != Off && state_d != Bias && state_d != Failed;
            div_run_q <= dco_en && state_d != Off && state_d != Bias && state_d != Failed;
            div_restart_q <= div_n_d != div_n_q && div_run_q
                          && dco_en && state_d != Off && state_d != Bias && state_d != Failed;
            gate_en <= state_d == Locked || (state_d == Manual && manual_gate);
            div_n_q <= div_n_d;
        end
    end

    // Move DIV_N on CKREF's falling edge, away from DIV's rising edge in lock
    // A running divider is held in reset for the reference cycle that starts
    // there, so it never loads a ratio at an arbitrary phase and never counts
    // new codes with the old ratio.
    always_ff @(negedge ckref or negedge rst_n) begin
        if (!rst_n) begin
            div_n <= 4'd12;
            div_held_q <= 1'b0;
        end else begin
            div_n <= div_n_q;
            div_held_q <= div_restart_q;
        end
    end

    // Flops on opposite edges, so DIV_RSTB can't glitch
    assign div_rstb = div_run_q && !div_held_q;

    assign state = state_q;
    assign cal_failed = state_q == Failed;
    assign band_cancel = state_q != Search;
    assign gain_cancel = state_q != Acquire && state_q != Measure;
    assign lock_active = state_q == Locking || state_q == Locked;
    assign freeze = state_q == Stop;
    // Freeze the open-loop codes while stopping
    assign band = state_q == Search ? search_band : state_q == Manual ? manual_band
                : state_q == Stop ? stop_band_q : kept_band_q;
    assign open_fine = state_q == Search ? search_fine : state_q == Manual ? manual_fine
                     : state_q == Stop ? stop_fine_q : preset_fine;

endmodule
