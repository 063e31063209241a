// Lawtick control logic testbench

`timescale 1ps / 1ps

module lawtick_ctrl_tb;

    localparam int StateOff = 0;
    localparam int StateBias = 1;
    localparam int StateSearch = 2;
    localparam int StateAcquire = 3;
    localparam int StateMeasure = 4;
    localparam int StateLocking = 5;
    localparam int StateLocked = 6;
    localparam int StateFailed = 7;
    localparam int StateManual = 8;
    localparam int StateHold = 9;
    localparam int StateStop = 10;
    localparam real Fref = 250.0e6;

    logic rst_n = 1'b1;
    logic ckref;
    logic div;
    logic [15:0] plant_tdc;
    logic [15:0] forced_tdc = 16'h00ff;
    logic forcing = 1'b0;
    logic [15:0] tdc;
    logic bus_write = 1'b0;
    logic [2:0] bus_addr = 3'd1;
    logic [31:0] bus_wdata = '0;
    logic [31:0] bus_rdata;
    logic bias_en;
    logic dco_en;
    logic div_rstb;
    logic gate_en;
    logic [3:0] div_n;
    logic [4:0] band;
    logic [9:0] fine;

    string case_dir;
    int passed = 0;
    int failed = 0;
    int case_failed = 0;
    string case_name;
    string misses [$];

    assign tdc = forcing ? forced_tdc : plant_tdc;

    lawtick_ctrl dut (
        .ckref,
        .rst_n,
        .div,
        .tdc,
        .bus_write,
        .bus_addr,
        .bus_wdata,
        .bus_rdata,
        .bias_en,
        .dco_en,
        .div_rstb,
        .gate_en,
        .div_n,
        .band,
        .fine
    );

    lawtick_plant plant (
        .bias_en,
        .dco_en,
        .div_rstb,
        .div_n,
        .band,
        .fine,
        .ckref,
        .div,
        .tdc(plant_tdc)
    );

    // Cycle monitor
    int cycle = 0;
    int first_in [16];
    int cycles_in [16];
    int last_state = 0;
    int bias_only = 0;
    bit search_ratio_bad = 1'b0;
    int gate_fall = -1;
    int dco_fall = -1;
    int runts = 0;
    int gate_rises = 0;
    bit previous_gate = 1'b0;
    bit previous_dco = 1'b0;
    int kept_band = -1;
    int preload = -1;
    int losses = 0;
    int bias_drops = 0;
    int lock_rises = 0;
    bit previous_bias = 1'b0;
    bit previous_lock = 1'b0;

    always @(posedge ckref) begin
        #1;
        if (rst_n) begin
            cycle++;
            if (first_in[dut.state] < 0) begin
                first_in[dut.state] = cycle;
            end
            cycles_in[dut.state]++;
            if (bias_en && !dco_en && dut.state == StateBias) begin
                bias_only++;
            end
            if (last_state != StateAcquire && dut.state == StateAcquire) begin
                kept_band = band;
                preload = dut.preset_fine;
            end
            if (previous_gate && !gate_en) begin
                gate_fall = cycle;
            end
            if (!previous_gate && gate_en) begin
                gate_rises++;
            end
            if (previous_dco && !dco_en) begin
                dco_fall = cycle;
                if (gate_en || cycle - gate_fall < 2) begin
                    runts++;
                end
            end
            if (dut.lost) begin
                losses++;
            end
            if (previous_bias && !bias_en) begin
                bias_drops++;
            end
            if (!previous_lock && dut.lock) begin
                lock_rises++;
            end
            previous_bias = bias_en;
            previous_lock = dut.lock;
            previous_gate = gate_en;
            previous_dco = dco_en;
            last_state = dut.state;
        end
    end

    // Check DIV_N after the falling edge, where it changes
    always @(negedge ckref) begin
        #1;
        if (rst_n && dut.state == StateSearch && div_n != 4'd12) begin
            search_ratio_bad = 1'b1;
        end
    end

    // Time every change of DIV_N from CKREF's falling edge
    realtime last_fall = 0;
    int ratio_changes = 0;
    int ratio_changes_off_edge = 0;

    always @(negedge ckref) begin
        last_fall = $realtime;
    end

    always @(div_n) begin
        if (rst_n) begin
            ratio_changes++;
            if (ckref !== 1'b0 || $realtime - last_fall > 10.0) begin
                ratio_changes_off_edge++;
            end
        end
    end

    // Time each move of DIV_N on a running divider against the codes and DIV_RSTB
    // A move must come with DIV_RSTB falling, half a cycle before the codes
    // leave the stop state, and DIV_RSTB must rise one reference cycle later.
    localparam realtime RefPeriod = 4000.0;
    realtime stop_exit_at = -1.0e9;
    realtime moved_at = -1.0e9;
    logic [3:0] div_n_settled = 4'd12;
    int last_state_any = 0;
    int moved_from = 0;
    int moved_to = 0;
    int moved_mode = 0;
    bit move_open = 1'b0;
    int ratio_moves = 0;
    int moves_unheld = 0;
    int moves_after_codes = 0;
    int moves_wrong_pulse = 0;
    int moves_ahead [3][2];

    always @(div_n) begin
        #1;
        if (rst_n && dut.seq.div_run_q && div_n != div_n_settled) begin
            ratio_moves++;
            if (div_rstb) begin
                moves_unheld++;
            end
            if ($realtime - stop_exit_at < RefPeriod) begin
                moves_after_codes++;
            end
            moved_at = $realtime - 1.0;
            moved_from = div_n_settled;
            moved_to = div_n;
            moved_mode = dut.seq.manual_mode_q ? 2 : dut.seq.preset_mode_q ? 1 : 0;
            move_open = 1'b1;
        end
        div_n_settled = div_n;
    end

    // Count the moves that the codes leaving the stop state follow
    always @(posedge ckref) begin
        #1;
        if (rst_n && last_state_any == StateStop && (dut.state == StateSearch || dut.state == StateHold
                || dut.state == StateAcquire)) begin
            stop_exit_at = $realtime - 1.0;
            if (move_open && $realtime - moved_at < RefPeriod && !div_rstb
                    && (moved_from == 12 && moved_to == 6 || moved_from == 6 && moved_to == 12)) begin
                moves_ahead[moved_mode][moved_to == 12]++;
            end
        end
        last_state_any = dut.state;
    end

    // Time the reset pulse of each move
    always @(posedge div_rstb) begin
        if (rst_n && move_open) begin
            move_open = 1'b0;
            if ($realtime - moved_at != RefPeriod) begin
                moves_wrong_pulse++;
            end
        end
    end

    // Count one check
    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("  PASS %s", name);
        end else begin
            failed++;
            case_failed++;
            $display("  FAIL %s", name);
        end
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_failed = 0;
        $display("case %s", name);
    endtask

    task automatic end_case;
        if (case_failed != 0) begin
            misses.push_back(case_name);
            $display("MISS %s (%0d checks failed)", case_name, case_failed);
        end
        $display("logic: %0d passed, %0d failed", passed, failed);
    endtask

    // Write one register on the next rising edge
    task automatic write_register(input int addr, input logic [31:0] data);
        @(negedge ckref);
        bus_write = 1'b1;
        bus_addr = 3'(addr);
        bus_wdata = data;
        @(negedge ckref);
        bus_write = 1'b0;
        bus_addr = 3'd1;
    endtask

    function automatic logic [31:0] control(input bit enable, input int ratio, input int hold = 16,
                                            input bit preset = 1'b0, input bit manual = 1'b0,
                                            input bit restart = 1'b0);
        return 32'(enable) | (32'(manual) << 1) | (32'(preset) << 2) | (32'(restart) << 3)
             | (32'(ratio) << 4) | (32'(hold) << 8);
    endfunction

    // Load a corner into the plant
    task automatic load_corner(input string corner);
        bit ok;
        plant.unit_hz = 0.158e9;
        plant.base = 6.38;
        plant.lsb = 1.0 / 141.0;
        plant.scale = 1.0;
        plant.step_code = 2000;
        plant.step_codes = 0.0;
        plant.enabled = 1'b1;
        plant.load({case_dir, "/logic_", corner, ".txt"}, ok);
        check(ok, $sformatf("plant parameters for %s", corner));
    endtask

    // Reset the logic between edges, and the monitor with it
    task automatic reset_logic;
        forcing = 1'b0;
        @(negedge ckref);
        #100;
        rst_n = 1'b0;
        #100;
        rst_n = 1'b1;
        clear_monitor();
    endtask

    task automatic clear_monitor;
        cycle = 0;
        for (int k = 0; k < 16; k++) begin
            first_in[k] = -1;
            cycles_in[k] = 0;
        end
        last_state = 0;
        bias_only = 0;
        search_ratio_bad = 1'b0;
        gate_fall = -1;
        dco_fall = -1;
        runts = 0;
        gate_rises = 0;
        previous_gate = 1'b0;
        previous_dco = 1'b0;
        kept_band = -1;
        preload = -1;
        losses = 0;
        bias_drops = 0;
        lock_rises = 0;
        previous_bias = 1'b0;
        previous_lock = 1'b0;
    endtask

    task automatic start(input string corner);
        load_corner(corner);
        reset_logic();
    endtask

    // Clear the record of the states, so that a later sequence is seen alone
    task automatic clear_states;
        for (int k = 0; k < 16; k++) begin
            first_in[k] = -1;
            cycles_in[k] = 0;
        end
        bias_only = 0;
        search_ratio_bad = 1'b0;
        kept_band = -1;
        preload = -1;
        bias_drops = 0;
        lock_rises = 0;
        runts = 0;
    endtask

    // Run until a state or a number of cycles
    task automatic run_until(input int state, input int limit, output int reached);
        reached = -1;
        for (int k = 0; k < limit; k++) begin
            @(posedge ckref);
            #2;
            if (dut.state == state) begin
                reached = cycle;
                return;
            end
        end
    endtask

    task automatic run_cycles(input int count);
        repeat (count) @(posedge ckref);
        #2;
    endtask

    task automatic read_register(input int addr, output logic [31:0] data);
        bus_addr = 3'(addr);
        #1;
        data = bus_rdata;
        bus_addr = 3'd1;
    endtask

    // Band whose mid-code frequency is nearest the target
    function automatic int nearest_band(input real target_hz, input int rank = 0);
        int best;
        int second;
        real distance;
        real best_distance;
        real second_distance;
        best = 0;
        second = 0;
        best_distance = 1e30;
        second_distance = 1e30;
        for (int b = 0; b < 32; b++) begin
            distance = $abs(plant.actual(b, 512.0) - target_hz);
            if (distance < best_distance) begin
                second = best;
                second_distance = best_distance;
                best_distance = distance;
                best = b;
            end else if (distance < second_distance) begin
                second_distance = distance;
                second = b;
            end
        end
        return rank == 0 ? best : second;
    endfunction

    // G that the plant gives at a frequency, whatever the band
    function automatic real plant_gain(input int ratio);
        real target;
        target = ratio * Fref;
        return plant.gain(0, plant.fine_for(0, target), ratio);
    endfunction

    // Mean frequency over cycles
    task automatic mean_frequency(input int count, output real mean_hz);
        real sum;
        sum = 0.0;
        for (int k = 0; k < count; k++) begin
            @(posedge ckref);
            #2;
            sum += plant.frequency;
        end
        mean_hz = sum / count;
    endtask

    task automatic check_locked(input int ratio, input string what);
        real mean_hz;
        real target;
        target = ratio * Fref;
        mean_frequency(256, mean_hz);
        check(dut.state == StateLocked && gate_en && $abs(mean_hz / target - 1.0) < 5e-5,
              $sformatf("%s: locked at %.5f GHz for %.5f GHz (state %0d)", what, mean_hz / 1e9,
                        target / 1e9, dut.state));
    endtask

    // Cold start to lock, with a check for each step
    // Either of the two nearest bands may be kept when both_bands is set.
    // With split set, each step is a case of its own.
    task automatic next_step(input bit split, input string name);
        if (split) begin
            end_case();
            begin_case(name);
        end
    endtask

    task automatic cold_start_prepared(input int ratio, input bit both_bands, output int locked_at,
                                       input bit split = 1'b0);
        real target;
        real expected_fine;
        real true_gain;
        real read_gain;
        real tolerance;
        int wanted_band;
        int other_band;
        target = ratio * Fref;
        wanted_band = nearest_band(target);
        other_band = both_bands ? nearest_band(target, 1) : wanted_band;
        write_register(0, control(1'b1, ratio));
        run_until(StateLocked, 20000, locked_at);
        if (locked_at < 0) begin
            check(1'b0, $sformatf("lock within 80 us (state %0d, cause %0d)", dut.state, dut.fail_cause));
            return;
        end
        next_step(split, "cold start step 1: bias wait");
        check(bias_only == 250 && first_in[StateSearch] == first_in[StateBias] + 250,
              $sformatf("step 1: bias wait of %0d cycles with DCO_EN low", bias_only));
        next_step(split, "cold start step 2: band search");
        check(!search_ratio_bad, "step 2: divider at N = 12 throughout band search");
        check(kept_band == wanted_band || kept_band == other_band,
              $sformatf("step 2: band %0d kept, nearest mid-code is %0d%s", kept_band, wanted_band,
                        both_bands ? $sformatf(" or %0d", other_band) : ""));
        expected_fine = plant.fine_for(kept_band, target);
        true_gain = plant.gain(kept_band, expected_fine, ratio);
        tolerance = 2.0 / true_gain > 10.0 ? 2.0 / true_gain : 10.0;
        next_step(split, "cold start step 3: two-point count");
        check($abs(preload - expected_fine) <= tolerance,
              $sformatf("step 3: preload %0d within %.0f codes of %.1f", preload, tolerance,
                        expected_fine));
        next_step(split, "cold start step 4: loop closed with the estimated gains");
        check(cycles_in[StateAcquire] > 0 && first_in[StateMeasure] > first_in[StateAcquire],
              $sformatf("step 4: loop closed for %0d cycles before G is measured",
                        cycles_in[StateAcquire]));
        read_gain = dut.gain / 65536.0;
        next_step(split, "cold start step 5: G measured in open loop");
        check($abs(read_gain / true_gain - 1.0) <= 0.05,
              $sformatf("step 5: G read %.4f, true %.4f (%.1f %%) in %0d cycles", read_gain, true_gain,
                        100.0 * (read_gain / true_gain - 1.0), cycles_in[StateMeasure]));
        next_step(split, "cold start step 6: gains scaled by G, lock, gate open");
        check(dut.kp == 11'($rtoi(287.0 * 8192.0 / dut.gain + 0.5))
              && dut.ki == 12'($rtoi(786.0 * 4096.0 / dut.gain + 0.5)),
              $sformatf("step 6: Kp %0d and Ki %0d scaled by G", dut.kp, dut.ki));
        check(gate_en && dut.lock && gate_rises == 1
              && first_in[StateLocked] - first_in[StateLocking] >= 64,
              $sformatf("step 6: lock and GATE_EN on cycle %0d, %0d cycles after the scaled gains",
                        locked_at, first_in[StateLocked] - first_in[StateLocking]));
        check(locked_at * 4.0e-3 < 20.0, $sformatf("cold start in %.2f us", locked_at * 4.0e-3));
        check_locked(ratio, "after lock");
    endtask

    task automatic cold_start(input string corner, input int ratio, output int locked_at);
        start(corner);
        cold_start_prepared(ratio, 1'b0, locked_at);
    endtask

    // Set the base so that the target sits a share of a band above a band's mid-code
    task automatic place_target(input int ratio, input int lower, input real share);
        real target;
        real ideal_units;
        target = ratio * Fref;
        ideal_units = target / (1.0 - plant.td * target) / plant.unit_hz;
        plant.base = ideal_units - lower - 512.0 * plant.lsb - share;
    endtask

    // Set the base so that the target is equally far from two bands' mid-codes
    task automatic place_tie(input int ratio, input int lower);
        real target;
        real low;
        real high;
        real middle;
        target = ratio * Fref;
        place_target(ratio, lower, 0.0);
        low = plant.base - 1.0;
        high = plant.base;
        repeat (60) begin
            middle = (low + high) / 2.0;
            plant.base = middle;
            if (plant.actual(lower, 512.0) + plant.actual(lower + 1, 512.0) > 2.0 * target) begin
                high = middle;
            end else begin
                low = middle;
            end
        end
    endtask

    // Scale the fine LSB so that G at the target takes a value
    task automatic set_gain(input int ratio, input real wanted);
        plant.lsb = plant.lsb * wanted / plant_gain(ratio);
    endtask

    // Follow a sequence that closes the gate, and check the order of the controls
    // Every code or ratio change and the fall of DCO_EN must come two or more
    // cycles after GATE_EN falls.
    task automatic watch_gate(input int limit, input int state, output int gate_low_at,
                              output int change_at, output int dco_low_at, output int reached);
        logic [3:0] ratio_before;
        logic [4:0] band_before;
        ratio_before = div_n;
        band_before = band;
        gate_low_at = -1;
        change_at = -1;
        dco_low_at = -1;
        reached = -1;
        for (int k = 0; k < limit; k++) begin
            @(posedge ckref);
            #2;
            if (!gate_en && gate_low_at < 0) begin
                gate_low_at = cycle;
            end
            if ((div_n != ratio_before || band != band_before) && change_at < 0) begin
                change_at = cycle;
            end
            if (!dco_en && dco_low_at < 0) begin
                dco_low_at = cycle;
            end
            if (dut.state == state && k > 0) begin
                reached = cycle;
                return;
            end
        end
    endtask

    localparam int ModeAutomatic = 0;
    localparam int ModePreset = 1;
    localparam int ModeManual = 2;

    function automatic string mode_name(input int mode);
        return mode == ModeAutomatic ? "automatic" : mode == ModePreset ? "preset" : "manual";
    endfunction

    // Codes and G that put the plant at a ratio's target
    task automatic target_codes(input int ratio, output int band_code, output int fine_code,
                                output int gain_code);
        real target;
        target = ratio * Fref;
        band_code = nearest_band(target);
        fine_code = $rtoi(plant.fine_for(band_code, target) + 0.5);
        gain_code = $rtoi(plant.gain(band_code, fine_code, ratio) * 65536.0 + 0.5);
    endtask

    // Write GAIN and MANUAL for a ratio's target
    task automatic write_target_codes(input int ratio, input bit gate = 1'b0);
        int band_code;
        int fine_code;
        int gain_code;
        target_codes(ratio, band_code, fine_code, gain_code);
        write_register(3, 32'(gain_code));
        write_register(5, (32'(gate) << 24) | (32'(band_code) << 16) | 32'(fine_code));
    endtask

    // Start in preset mode from off and wait for lock
    task automatic preset_start(input int ratio, output int locked_at);
        write_target_codes(ratio);
        run_cycles(16);
        write_register(0, control(1'b1, ratio, 8, 1'b1));
        run_until(StateLocked, 3000, locked_at);
    endtask

    // Check the end of a sequence in a mode
    task automatic check_mode(input int mode, input int ratio, input int reached, input string what);
        real mean_hz;
        if (mode == ModeManual) begin
            run_cycles(2);
            mean_frequency(16, mean_hz);
            check(reached > 0 && dut.state == StateManual && band == dut.manual_band
                  && fine == dut.manual_fine && div_n == 4'(ratio) && gate_en == dut.manual_gate
                  && $abs(mean_hz / plant.actual(band, fine) - 1.0) < 1e-9,
                  $sformatf("%s: open loop at band %0d, fine %0d, N %0d, gate %0b (state %0d)", what,
                            band, fine, div_n, gate_en, dut.state));
        end else begin
            check(reached > 0, $sformatf("%s: lock on cycle %0d (state %0d, cause %0d)", what, reached,
                                         dut.state, dut.fail_cause));
            check_locked(ratio, what);
        end
    endtask

    // Write a mode and a ratio while running, and follow it to its end
    // Preset and manual modes take MANUAL's codes, written before CTRL. A gate
    // open in manual mode is closed by MANUAL first, so that new codes never
    // reach an open gate.
    task automatic change_mode(input int mode, input int ratio, input bit restart = 1'b0);
        int gate_low_at;
        int change_at;
        int dco_low_at;
        int reached;
        int from_state;
        bit gate_open;
        string what;
        from_state = dut.state;
        what = $sformatf("%s to %s at N = %0d", from_state == StateManual ? "manual"
                         : dut.seq.preset_mode_q ? "preset" : "automatic", mode_name(mode), ratio);
        if (restart) begin
            what = {what, " with restart"};
        end
        if (from_state == StateManual && gate_en) begin
            write_register(5, (32'(dut.manual_band) << 16) | 32'(dut.manual_fine));
            run_cycles(4);
        end
        if (mode != ModeAutomatic) begin
            write_target_codes(ratio, mode == ModeManual);
        end
        gate_open = gate_en;
        clear_states();
        write_register(0, control(1'b1, ratio, 8, mode == ModePreset, mode == ModeManual, restart));
        watch_gate(20000, mode == ModeManual ? StateManual : StateLocked, gate_low_at, change_at,
                   dco_low_at, reached);
        if (gate_open) begin
            check(gate_low_at > 0 && (change_at < 0 || change_at - gate_low_at >= 2)
                  && (dco_low_at < 0 || dco_low_at - gate_low_at >= 2) && runts == 0,
                  $sformatf("%s: GATE_EN fell on cycle %0d, codes or N changed on %0d, DCO_EN fell on %0d",
                            what, gate_low_at, change_at, dco_low_at));
        end
        check(bias_drops == 0 && bias_en, $sformatf("%s: BIAS_EN stayed high", what));
        if (mode == ModeAutomatic) begin
            check(first_in[StateSearch] > 0 && !search_ratio_bad,
                  $sformatf("%s: calibrated again, band search at N = 12", what));
        end else if (mode == ModePreset) begin
            check(first_in[StateHold] > 0 && first_in[StateMeasure] < 0
                  && cycles_in[StateSearch] <= (from_state == StateSearch ? 2 : 0),
                  $sformatf("%s: held at MANUAL's codes, no calibration", what));
        end
        check_mode(mode, ratio, reached, what);
    endtask

    // Assert rst_n a time after a rising edge, and release it between edges
    task automatic reset_at(input int offset_ps);
        @(posedge ckref);
        #(offset_ps);
        rst_n = 1'b0;
        @(negedge ckref);
        #100;
        rst_n = 1'b1;
        clear_monitor();
    endtask

    // Check every output and STATUS at their reset values
    task automatic check_reset_outputs(input string what);
        logic [31:0] data;
        read_register(1, data);
        check(!bias_en && !dco_en && !div_rstb && !gate_en && div_n == 4'd12 && band == 5'd0
              && fine == 10'd0 && data == 32'h0000_0800 && dut.state == StateOff,
              $sformatf("%s: outputs and STATUS (0x%08h) at their reset values", what, data));
    endtask

    initial begin
        int locked_at;
        int reached;
        int gate_low_at;
        int change_at;
        int dco_low_at;
        int held;
        int first_update;
        int lock_code;
        int previous;
        logic [31:0] data;
        real wanted;
        real error;
        real worst;
        int bias_at;
        int dco_at;

        if (!$value$plusargs("cases=%s", case_dir)) begin
            case_dir = "tests/cases";
        end
        #1;
        rst_n = 1'b0;
        #10;
        rst_n = 1'b1;

        // Registers after reset
        begin_case("register reset values and fields");
        start("tt");
        read_register(0, data);
        check(data == 32'h0000_10c0, $sformatf("CTRL resets to 0x%08h", data));
        read_register(1, data);
        check(data == 32'h0000_0800, $sformatf("STATUS resets to 0x%08h", data));
        read_register(2, data);
        check(data == 32'h0000_0000, $sformatf("CODES resets to 0x%08h", data));
        read_register(3, data);
        check(data == 32'h0000_2b85, $sformatf("GAIN resets to 0x%08h", data));
        read_register(4, data);
        check(data == 32'h032c_491f, $sformatf("LOOP resets to 0x%08h", data));
        read_register(5, data);
        check(data == 32'h0010_0200, $sformatf("MANUAL resets to 0x%08h", data));
        read_register(6, data);
        check(data == 32'h0, $sformatf("address 6 reads 0x%08h", data));
        write_register(0, control(1'b0, 13, 7) | 32'h8);
        read_register(0, data);
        check(data == 32'h0000_07c0, $sformatf("ratio 13 not taken, restart reads 0 (0x%08h)", data));
        write_register(0, control(1'b0, 6, 7));
        read_register(0, data);
        check(data == 32'h0000_0760, $sformatf("ratio 6 taken (0x%08h)", data));
        write_register(1, 32'hffff_ffff);
        write_register(2, 32'hffff_ffff);
        read_register(1, data);
        check(data == 32'h0000_0800, $sformatf("STATUS ignores a write (0x%08h)", data));
        read_register(2, data);
        check(data == 32'h0000_0000, $sformatf("CODES ignores a write (0x%08h)", data));
        write_register(3, 32'hffff_1234);
        read_register(3, data);
        check(data == 32'h0000_1234, $sformatf("GAIN takes G only (0x%08h)", data));
        run_cycles(20);
        check(dut.kp == 11'($rtoi(287.0 * 8192.0 / 4660.0 + 0.5))
              && dut.ki == 12'($rtoi(786.0 * 4096.0 / 4660.0 + 0.5)),
              $sformatf("Kp %0d and Ki %0d follow a written G", dut.kp, dut.ki));
        end_case();

        // Cold start, each step checked in turn
        begin_case("cold start at tt, ratio 12, plant");
        start("tt");
        cold_start_prepared(12, 1'b0, locked_at, 1'b1);
        end_case();

        begin_case("cold start at tt, ratio 6");
        cold_start("tt", 6, locked_at);
        end_case();

        begin_case("cold start at ss, ratio 12");
        cold_start("ss", 12, locked_at);
        end_case();

        begin_case("cold start at ff, ratio 12");
        cold_start("ff", 12, locked_at);
        end_case();

        begin_case("cold start at ff, ratio 6");
        cold_start("ff", 6, locked_at);
        end_case();

        // Band choice at ss
        begin_case("band search at ss, target 0.3 band above a mid-code");
        load_corner("ss");
        place_target(12, 18, 0.3);
        reset_logic();
        cold_start_prepared(12, 1'b0, locked_at);
        end_case();

        begin_case("band search at ss, target 0.5 band above a mid-code");
        load_corner("ss");
        place_target(12, 18, 0.5);
        reset_logic();
        cold_start_prepared(12, 1'b1, locked_at);
        end_case();

        begin_case("band search at ss, target midway between two bands");
        load_corner("ss");
        place_tie(12, 18);
        reset_logic();
        check($abs(plant.actual(18, 512.0) + plant.actual(19, 512.0) - 6.0e9) < 1e3,
              "plant: bands 18 and 19 equally far from 3.0 GHz");
        cold_start_prepared(12, 1'b1, locked_at);
        end_case();

        // Preload far from mid-code
        begin_case("start 100 codes off mid-code (band 0, fine 412) at tt");
        load_corner("tt");
        place_target(12, 0, -100.0 * plant.lsb);
        reset_logic();
        check($abs(plant.fine_for(0, 3.0e9) - 412.0) < 0.01, "plant: 3.0 GHz at band 0, fine 412");
        cold_start_prepared(12, 1'b0, locked_at);
        end_case();

        // G over its range
        for (int k = 0; k < 3; k++) begin
            wanted = k == 0 ? 0.036 : k == 1 ? 0.3 : 0.6;
            begin_case($sformatf("G of %.3f read within 5 %%", wanted));
            load_corner(k == 0 ? "ss" : "ff");
            set_gain(k == 2 ? 6 : 12, wanted);
            reset_logic();
            check($abs(plant_gain(k == 2 ? 6 : 12) / wanted - 1.0) < 1e-6,
                  $sformatf("plant: G = %.4f", plant_gain(k == 2 ? 6 : 12)));
            cold_start_prepared(k == 2 ? 6 : 12, 1'b0, locked_at);
            end_case();
        end

        // Spread of G over lock points across a band, at every corner and both ratio ends
        begin_case("G over 24 lock points (tt, ss, ff; N of 6 and 12), each within 5 %");
        worst = 0.0;
        for (int k = 0; k < 24; k++) begin
            load_corner(k < 8 ? "tt" : k < 16 ? "ss" : "ff");
            place_target(k % 2 == 0 ? 6 : 12, 10, 0.125 + 0.25 * ((k / 2) % 4));
            reset_logic();
            write_register(0, control(1'b1, k % 2 == 0 ? 6 : 12));
            run_until(StateLocked, 20000, locked_at);
            wanted = plant_gain(k % 2 == 0 ? 6 : 12);
            error = dut.gain / 65536.0 / wanted - 1.0;
            worst = $abs(error) > $abs(worst) ? error : worst;
            check(locked_at > 0 && $abs(error) <= 0.05,
                  $sformatf("lock point %0d: N %0d, band %0d, G read %.4f, true %.4f (%.1f %%)", k,
                            k % 2 == 0 ? 6 : 12, band, dut.gain / 65536.0, wanted, 100.0 * error));
        end
        $display("  worst G error %.1f %%", 100.0 * worst);
        end_case();

        // Nominal tau in LOOP far from the plant's
        for (int k = 0; k < 2; k++) begin
            if (k == 0) begin
                begin_case("G read within 5 % with the nominal tau at half the true one");
            end else begin
                begin_case("G read within 5 % with the nominal tau at twice the true one");
            end
            start("tt");
            write_register(4, 32'(287) | (32'(786) << 10) | (32'(k == 0 ? 25 : 100) << 20));
            write_register(0, control(1'b1, 12));
            run_until(StateLocked, 20000, locked_at);
            wanted = plant_gain(12);
            error = dut.gain / 65536.0 / wanted - 1.0;
            check(locked_at > 0 && $abs(error) <= 0.05,
                  $sformatf("G read %.4f, true %.4f (%.1f %%) in %0d cycles, lock on cycle %0d",
                            dut.gain / 65536.0, wanted, 100.0 * error, cycles_in[StateMeasure], locked_at));
            if (locked_at > 0) begin
                check_locked(12, "after lock");
            end
            end_case();
        end

        // Calibration failures
        begin_case("calibration failure: no band reaches 3.0 GHz");
        load_corner("ss");
        plant.unit_hz = plant.unit_hz * 0.6;
        reset_logic();
        write_register(0, control(1'b1, 12));
        run_until(StateFailed, 20000, reached);
        run_cycles(300);
        read_register(1, data);
        check(reached > 0 && dut.state == StateFailed, $sformatf("calibration stops in state %0d",
                                                                 dut.state));
        check(data[5] && data[7:6] == 2'd1 && data[3:0] == 4'd7,
              $sformatf("STATUS says calibration failed in band search (0x%08h)", data));
        check(gate_rises == 0 && !gate_en && !dco_en, "gate never opened, DCO stopped");
        end_case();

        begin_case("calibration failure: G above 0.8");
        load_corner("ff");
        set_gain(6, 1.0);
        reset_logic();
        write_register(0, control(1'b1, 6));
        run_until(StateFailed, 20000, reached);
        read_register(1, data);
        check(reached > 0 && data[5] && data[7:6] == 2'd2,
              $sformatf("STATUS says G is out of range (0x%08h, GAIN keeps the estimate %.3f)", data,
                        dut.gain / 65536.0));
        check(gate_rises == 0 && !gate_en && !dco_en, "gate never opened, DCO stopped");
        end_case();

        // Ratio changes
        begin_case("ratio change from 12 to 6 and back at tt");
        cold_start("tt", 12, locked_at);
        for (int k = 0; k < 2; k++) begin
            clear_states();
            write_register(0, control(1'b1, k == 0 ? 6 : 12));
            watch_gate(20000, StateLocked, gate_low_at, change_at, dco_low_at, reached);
            check(gate_low_at > 0 && change_at - gate_low_at >= 2,
                  $sformatf("to %0d: GATE_EN fell on cycle %0d, codes changed on %0d", k == 0 ? 6 : 12,
                            gate_low_at, change_at));
            check(dco_low_at < 0 && first_in[StateBias] < 0 && first_in[StateOff] < 0 && bias_en,
                  "no bias wait, DCO_EN and BIAS_EN stay high");
            check(first_in[StateSearch] > 0 && first_in[StateMeasure] > first_in[StateSearch]
                  && !search_ratio_bad, "steps 2 to 6 repeated at N = 12 for the search");
            check(reached > 0, $sformatf("relock in %.2f us", (reached - gate_low_at) * 4.0e-3));
            check_locked(k == 0 ? 6 : 12, "after the ratio change");
        end
        end_case();

        // Restart and disable while locked
        begin_case("restart while locked");
        cold_start("tt", 12, locked_at);
        clear_states();
        write_register(0, control(1'b1, 12) | 32'h8);
        watch_gate(20000, StateLocked, gate_low_at, change_at, dco_low_at, reached);
        check(gate_low_at > 0 && dco_low_at - gate_low_at >= 2 && runts == 0,
              $sformatf("GATE_EN fell on cycle %0d, DCO_EN on %0d", gate_low_at, dco_low_at));
        check(bias_only == 250, $sformatf("bias wait of %0d cycles repeated", bias_only));
        check(bias_drops == 0 && bias_en, "BIAS_EN high throughout the restart");
        check(reached > 0, "lock again after the restart");
        check_locked(12, "after the restart");
        end_case();

        begin_case("disable while locked");
        cold_start("tt", 12, locked_at);
        write_register(0, control(1'b0, 12));
        watch_gate(100, StateOff, gate_low_at, change_at, dco_low_at, reached);
        run_cycles(4);
        check(gate_low_at > 0 && dco_low_at - gate_low_at >= 2 && runts == 0,
              $sformatf("GATE_EN fell on cycle %0d, DCO_EN on %0d", gate_low_at, dco_low_at));
        check(dut.state == StateOff && !bias_en && !dco_en && !div_rstb && !gate_en,
              "all off after disable");
        end_case();

        // Non-monotonic fine DAC
        begin_case("fine DAC step down of 6 codes next to the lock code at tt");
        load_corner("tt");
        lock_code = $rtoi(plant.fine_for(11, 3.0e9));
        plant.step_code = lock_code - 2;
        plant.step_codes = 6.0;
        reset_logic();
        check(plant.actual(11, lock_code - 2) < plant.actual(11, lock_code - 3),
              $sformatf("plant: fine %0d runs slower than %0d", lock_code - 2, lock_code - 3));
        write_register(0, control(1'b1, 12));
        run_until(StateLocked, 20000, locked_at);
        check(locked_at > 0, $sformatf("lock on cycle %0d", locked_at));
        run_cycles(2000);
        check(losses == 0 && gate_rises == 1, $sformatf("%0d losses of lock over 2000 cycles", losses));
        check_locked(12, "in lock");
        end_case();

        // Loss of lock and recovery
        begin_case("loss of lock on saturated codes, and recovery");
        cold_start("tt", 12, locked_at);
        clear_states();
        plant.scale = 1.03;
        previous = cycle;
        watch_gate(100, StateStop, gate_low_at, change_at, dco_low_at, reached);
        check(gate_low_at > 0 && losses == 1 && dut.loss_count == 8'd1,
              $sformatf("loss of lock and gate closed %0d cycles after a 3 %% step", gate_low_at - previous));
        run_until(StateLocked, 20000, reached);
        check(reached > 0 && first_in[StateSearch] > 0 && first_in[StateBias] < 0,
              "recalibrated without the bias wait, and locked again");
        check(runts == 0 && dco_low_at < 0, "DCO_EN stayed high");
        check_locked(12, "after recovery");
        end_case();

        begin_case("loss of lock on a fine code at its rail, and recovery");
        cold_start("tt", 12, locked_at);
        clear_states();
        previous = fine;
        reached = -1;
        for (int k = 0; k < 40000 && reached < 0; k++) begin
            plant.scale = plant.scale * (1.0 + 1.0e-5);
            @(posedge ckref);
            #2;
            if (dut.lost) begin
                reached = cycle;
            end
        end
        check(reached > 0 && fine == 10'd0 && losses == 1,
              $sformatf("loss of lock at fine %0d (from %0d) on cycle %0d", fine, previous, reached));
        run_until(StateLocked, 20000, reached);
        check(reached > 0 && kept_band != 11, $sformatf("locked again in band %0d", kept_band));
        check_locked(12, "after recovery");
        end_case();

        // Manual mode
        begin_case("manual mode, open loop from MANUAL");
        start("tt");
        write_register(5, 32'h0114_0064);
        write_register(0, control(1'b1, 8, 16, 1'b0, 1'b1));
        run_until(StateManual, 400, reached);
        check(reached - first_in[StateBias] == 250, $sformatf("manual after a bias wait of %0d cycles",
                                                              reached - first_in[StateBias]));
        run_cycles(2);
        check(band == 5'd20 && fine == 10'd100 && div_n == 4'd8 && gate_en && dco_en,
              $sformatf("band %0d, fine %0d, N %0d, gate %0b from MANUAL", band, fine, div_n, gate_en));
        forcing = 1'b1;
        forced_tdc = 16'hffff;
        run_cycles(50);
        check(fine == 10'd100, "saturated TDC codes leave fine alone");
        write_register(5, 32'h0009_0300);
        run_cycles(1);
        check(band == 5'd9 && fine == 10'd768 && !gate_en, "new MANUAL codes apply, gate closes");
        forcing = 1'b0;
        write_register(5, 32'h0109_0300);
        run_cycles(2);
        write_register(0, control(1'b0, 8, 16, 1'b0, 1'b1));
        watch_gate(20, StateOff, gate_low_at, change_at, dco_low_at, reached);
        check(gate_low_at > 0 && dco_low_at - gate_low_at >= 2 && (change_at < 0 || change_at >= dco_low_at)
              && runts == 0, $sformatf("disable: GATE_EN fell on cycle %0d, DCO_EN on %0d, codes held until then",
                                       gate_low_at, dco_low_at));
        end_case();

        // Preset start, as the transistor decks use it
        begin_case("preset start at tt, hold 8");
        start("tt");
        lock_code = $rtoi(plant.fine_for(11, 3.0e9) + 0.5);
        write_register(3, $rtoi(plant_gain(12) * 65536.0 + 0.5));
        write_register(5, (32'd11 << 16) | 32'(lock_code));
        run_cycles(16);
        write_register(0, control(1'b1, 12, 8, 1'b1));
        reached = cycle;
        held = 0;
        first_update = -1;
        bias_at = -1;
        dco_at = -1;
        for (int k = 0; k < 300; k++) begin
            @(posedge ckref);
            #2;
            if (bias_en && bias_at < 0) begin
                bias_at = cycle;
            end
            if (dco_en && dco_at < 0) begin
                dco_at = cycle;
            end
            if (dco_en && first_update < 0) begin
                if (fine == 10'(lock_code)) begin
                    held++;
                end else begin
                    first_update = cycle;
                end
            end
        end
        check(held == 8, $sformatf("fine held at %0d for %0d cycles", lock_code, held));
        check(bias_at == reached + 1 && dco_at == bias_at + 250,
              $sformatf("BIAS_EN rose on cycle %0d, DCO_EN 250 cycles later on %0d", bias_at, dco_at));
        check(first_in[StateBias] == reached + 1 && first_in[StateHold] == reached + 1 + 250
              && first_update == reached + 1 + 250 + 8,
              $sformatf("CTRL written before edge %0d, bias wait from %0d, hold from %0d, first update on %0d",
                        reached, first_in[StateBias], first_in[StateHold], first_update));
        check(first_in[StateSearch] < 0 && first_in[StateMeasure] < 0, "no calibration");
        run_until(StateLocked, 2000, locked_at);
        check(locked_at > 0 && gate_en && dut.lock, $sformatf("lock and GATE_EN on cycle %0d", locked_at));
        check_locked(12, "in preset mode");
        end_case();

        // The bias wait covers the scaling of a GAIN written with CTRL
        begin_case("preset start with G written late, hold 0");
        start("tt");
        write_register(5, (32'd11 << 16) | 32'(lock_code));
        write_register(3, $rtoi(plant_gain(12) * 65536.0 + 0.5));
        write_register(0, control(1'b1, 12, 0, 1'b1));
        run_until(StateLocking, 400, reached);
        check(reached - first_in[StateHold] == 1 && first_in[StateHold] - first_in[StateBias] == 250
              && dut.gains_ready,
              $sformatf("hold lasts %0d cycle after a bias wait of %0d, with Kp and Ki ready",
                        reached - first_in[StateHold], first_in[StateHold] - first_in[StateBias]));
        run_until(StateLocked, 2000, locked_at);
        check(locked_at > 0, "lock");
        end_case();

        // A restart skips the bias wait, so the hold must wait for the gains
        begin_case("preset restart with G written late, hold 0");
        clear_states();
        write_register(3, $rtoi(plant_gain(12) * 65536.0 + 0.5) + 1);
        write_register(0, control(1'b1, 12, 0, 1'b1, 1'b0, 1'b1));
        run_until(StateLocking, 100, reached);
        check(first_in[StateHold] > 0 && reached - first_in[StateHold] > 1 && dut.gains_ready,
              $sformatf("hold lasts %0d cycles, until Kp and Ki are ready", reached - first_in[StateHold]));
        run_until(StateLocked, 2000, locked_at);
        check(locked_at > 0, "lock");
        end_case();

        // Preset mode written within a cold start's bias wait
        begin_case("preset mode written 50 cycles into the bias wait");
        start("tt");
        write_register(0, control(1'b1, 12));
        run_until(StateBias, 10, reached);
        run_cycles(50);
        write_register(5, (32'd11 << 16) | 32'(lock_code));
        write_register(0, control(1'b1, 12, 8, 1'b1));
        run_until(StateHold, 400, locked_at);
        check(locked_at - first_in[StateBias] == 250 && first_in[StateSearch] < 0,
              $sformatf("hold %0d cycles after the bias wait began, no band search", locked_at - first_in[StateBias]));
        run_until(StateLocked, 2000, locked_at);
        check(locked_at > 0, "lock");
        end_case();

        begin_case("loss of lock in preset mode, and recovery without calibration");
        clear_states();
        plant.scale = 1.0 + 10.0 * plant.kdco(11, lock_code) / 3.0e9;
        run_until(StateLocking, 200, reached);
        check(reached > 0 && !gate_en && dut.loss_count == 8'd1, "loss of lock closes the gate");
        run_until(StateLocked, 20000, reached);
        check(reached > 0 && first_in[StateSearch] < 0 && gate_en, "lock again in preset mode");
        check_locked(12, "after recovery");
        end_case();

        // One reference cycle from TDC sample to FINE
        begin_case("one cycle from the TDC code to FINE");
        forcing = 1'b1;
        forced_tdc = 16'h00ff;
        run_cycles(3);
        previous = fine;
        @(negedge ckref);
        forced_tdc = 16'h07ff;
        #1999;
        check(fine == 10'(previous), "fine unchanged 1 ps before the next rising edge");
        @(posedge ckref);
        #1;
        check(fine < 10'(previous), $sformatf("code 11 lowers fine from %0d to %0d on that edge", previous,
                                              fine));
        forced_tdc = 16'h001f;
        @(negedge ckref);
        previous = fine;
        @(posedge ckref);
        #1;
        check(fine > 10'(previous), $sformatf("code 5 raises fine from %0d to %0d", previous, fine));
        forcing = 1'b0;
        end_case();

        // Preset ratio changes
        begin_case("preset ratio change from 12 to 6, codes from MANUAL");
        start("tt");
        preset_start(12, locked_at);
        check_mode(ModePreset, 12, locked_at, "preset start at N = 12");
        change_mode(ModePreset, 6);
        end_case();

        begin_case("preset ratio change from 6 to 12, codes from MANUAL");
        start("tt");
        preset_start(6, locked_at);
        check_mode(ModePreset, 6, locked_at, "preset start at N = 6");
        change_mode(ModePreset, 12);
        end_case();

        // DCO at twice and half the target
        // MANUAL keeps the codes of the old ratio, so the DCO runs at the
        // old frequency and the divided clock at a multiple of the reference.
        for (int k = 0; k < 3; k++) begin
            int from_ratio;
            int to_ratio;
            from_ratio = k == 1 ? 6 : 12;
            to_ratio = k == 1 ? 12 : 6;
            if (k == 0) begin
                begin_case("preset ratio change from 12 to 6 with MANUAL left at 3.0 GHz: no lock, failure");
            end else if (k == 1) begin
                begin_case("preset ratio change from 6 to 12 with MANUAL left at 1.5 GHz: no lock, failure");
            end else begin
                begin_case("preset start at N = 6 with MANUAL at 3.0 GHz: no lock, failure");
            end
            start("tt");
            if (k < 2) begin
                preset_start(from_ratio, locked_at);
                check(locked_at > 0, $sformatf("preset lock at N = %0d on cycle %0d", from_ratio, locked_at));
                clear_states();
                gate_rises = 0;
                write_register(0, control(1'b1, to_ratio, 8, 1'b1));
            end else begin
                write_target_codes(12);
                run_cycles(16);
                write_register(0, control(1'b1, 6, 8, 1'b1));
            end
            previous = cycle;
            run_until(StateLocking, 100, reached);
            held = 0;
            for (int j = 0; j < 1000; j++) begin
                @(posedge ckref);
                #2;
                held += dut.code >= 5'd6 && dut.code <= 5'd10;
            end
            wanted = plant.frequency;
            run_until(StateFailed, 10000, reached);
            read_register(1, data);
            check(lock_rises == 0 && gate_rises == 0,
                  $sformatf("DCO at %.3f GHz, DIV at %.0f MHz for N = %0d, %0d of 1000 codes within 2 steps: never read as lock",
                            wanted / 1e9, wanted / to_ratio / 1e6, to_ratio, held));
            check(reached > 0 && data[5] && data[7:6] == 2'd3 && !gate_en && !dco_en && bias_en,
                  $sformatf("calibration failure by time-out %0d cycles after the write (STATUS 0x%08h)",
                            reached - previous, data));
            write_target_codes(to_ratio);
            clear_states();
            write_register(0, control(1'b1, to_ratio, 8, 1'b1, 1'b0, 1'b1));
            run_until(StateLocked, 3000, reached);
            check(bias_drops == 0 && first_in[StateBias] > 0, "restart from the failure with BIAS_EN high");
            check_mode(ModePreset, to_ratio, reached, "after new MANUAL codes and a restart");
            end_case();
        end

        // Every mode change while running
        // Automatic, preset and manual each follow each of the others once.
        begin_case("mode changes while running: automatic, preset, manual and back, each to each");
        start("tt");
        write_register(0, control(1'b1, 12));
        run_until(StateLocked, 20000, reached);
        check_mode(ModeAutomatic, 12, reached, "cold start at N = 12");
        change_mode(ModePreset, 6);
        change_mode(ModeManual, 8);
        change_mode(ModeAutomatic, 10);
        change_mode(ModeManual, 7);
        change_mode(ModePreset, 9);
        change_mode(ModeAutomatic, 12);
        end_case();

        begin_case("ratio change, restart and disable in manual and preset modes");
        start("tt");
        write_target_codes(8, 1'b1);
        write_register(0, control(1'b1, 8, 8, 1'b0, 1'b1));
        run_until(StateManual, 400, reached);
        check_mode(ModeManual, 8, reached, "manual start at N = 8");
        clear_states();
        write_register(0, control(1'b1, 11, 8, 1'b0, 1'b1));
        run_cycles(2);
        check(first_in[StateStop] < 0 && dut.state == StateManual && div_n == 4'd11 && gate_en,
              "manual ratio change: DIV_N only, no stop");
        change_mode(ModeManual, 11, 1'b1);
        check(first_in[StateBias] > 0, "manual restart: bias wait repeated");
        preset_start(9, reached);
        change_mode(ModePreset, 9, 1'b1);
        check(first_in[StateBias] > 0 && cycles_in[StateBias] == 1, "preset restart: DCO_EN low one cycle");
        write_register(0, control(1'b0, 9, 8, 1'b1));
        watch_gate(100, StateOff, gate_low_at, change_at, dco_low_at, reached);
        check(gate_low_at > 0 && dco_low_at - gate_low_at >= 2 && runts == 0 && dut.state == StateOff,
              $sformatf("preset disable: GATE_EN fell on cycle %0d, DCO_EN on %0d", gate_low_at, dco_low_at));
        end_case();

        // Changes in the middle of a sequence
        begin_case("mode and ratio changes in the middle of a sequence");
        start("tt");
        write_register(0, control(1'b1, 12));
        run_until(StateSearch, 400, reached);
        run_cycles(40);
        change_mode(ModePreset, 6);
        write_target_codes(9);
        write_register(0, control(1'b1, 9, 8, 1'b1));
        run_until(StateHold, 100, reached);
        change_mode(ModeAutomatic, 9);
        write_register(0, control(1'b1, 9) | 32'h8);
        run_until(StateMeasure, 20000, reached);
        run_cycles(100);
        change_mode(ModeAutomatic, 7);
        write_register(0, control(1'b1, 7) | 32'h8);
        run_until(StateBias, 100, reached);
        run_cycles(50);
        change_mode(ModeManual, 7);
        end_case();

        // Reset at several instants
        // The reset is asserted at a different point of the reference cycle each
        // time, and a start follows it at once.
        begin_case("reset in every state of a cold start and of a preset start, then lock");
        start("tt");
        for (int k = 0; k < 8; k++) begin
            int target_state;
            target_state = k == 0 ? StateBias : k == 1 ? StateSearch : k == 2 ? StateAcquire
                         : k == 3 ? StateMeasure : k == 4 ? StateLocking : k == 5 ? StateLocked
                         : k == 6 ? StateHold : StateLocking;
            if (k < 6) begin
                write_register(0, control(1'b1, 12));
            end else begin
                write_target_codes(12);
                run_cycles(16);
                write_register(0, control(1'b1, 12, 8, 1'b1));
            end
            run_until(target_state, 20000, reached);
            run_cycles(k == 6 ? 2 : k * 3);
            held = dut.state;
            reset_at(1 + 571 * k);
            check(reached > 0, $sformatf("reached state %0d, reset %0d ps after an edge in state %0d",
                                         target_state, 1 + 571 * k, held));
            check_reset_outputs($sformatf("reset in state %0d", held));
        end
        write_register(0, control(1'b1, 12));
        run_until(StateLocked, 20000, reached);
        check_mode(ModeAutomatic, 12, reached, "cold start after the resets");
        reset_at(3000);
        check_reset_outputs("reset while locked");
        preset_start(6, reached);
        check_mode(ModePreset, 6, reached, "preset start after the reset");
        end_case();

        begin_case("DIV_N ahead of the codes, with the divider held in reset across both");
        check(moves_unheld == 0 && moves_wrong_pulse == 0,
              $sformatf("%0d of %0d moves of DIV_N on a running divider with DIV_RSTB high, %0d without a one-cycle reset pulse",
                        moves_unheld, ratio_moves, moves_wrong_pulse));
        check(moves_after_codes == 0,
              $sformatf("%0d of %0d moves of DIV_N after the codes left the stop state", moves_after_codes, ratio_moves));
        check(moves_ahead[0][0] > 0 && moves_ahead[0][1] > 0,
              $sformatf("automatic mode: DIV_N ahead of the codes %0d times from 12 to 6 and %0d from 6 to 12",
                        moves_ahead[0][0], moves_ahead[0][1]));
        check(moves_ahead[1][0] > 0 && moves_ahead[1][1] > 0,
              $sformatf("preset mode: DIV_N ahead of the codes %0d times from 12 to 6 and %0d from 6 to 12",
                        moves_ahead[1][0], moves_ahead[1][1]));
        end_case();

        begin_case("DIV_N changes on the falling edge of CKREF only");
        check(ratio_changes > 20 && ratio_changes_off_edge == 0,
              $sformatf("%0d of %0d changes of DIV_N away from the falling edge", ratio_changes_off_edge,
                        ratio_changes));
        end_case();

        foreach (misses[k]) begin
            $display("missed: %s", misses[k]);
        end
        $display("logic: %0d passed, %0d failed, %0d cases missed", passed, failed, misses.size());
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
