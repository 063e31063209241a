// Lawtick loop filter testbench

`timescale 1ps / 1ps

module lawtick_filter_tb;

    localparam int Period = 4000;
    localparam int IntegMax = (1 << 25) - 1;

    logic        ckref = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] tdc = 16'h00ff;
    logic [9:0]  fine_preset = 10'd512;
    logic [10:0] kp;
    logic [11:0] ki;
    logic        run = 1'b1;
    logic        hold = 1'b0;
    logic signed [7:0] offset = 8'sd0;
    logic [4:0]  code;
    logic [9:0]  fine;

    int passed = 0;
    int failed = 0;

    int model_integ;
    int model_fine;
    bit model_run;
    longint fine_changed_at = 0;

    lawtick_filter dut (
        .ckref,
        .rst_n,
        .tdc,
        .fine_preset,
        .kp,
        .ki,
        .run,
        .hold,
        .offset,
        .code,
        .fine
    );

    always #(Period / 2) ckref = ~ckref;

    always @(fine) fine_changed_at = $time;

    // Count and print one check
    task automatic check(input bit ok, input string name);
        if (ok) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    function automatic logic [15:0] thermometer(input int value);
        return 16'((32'd1 << value) - 1);
    endfunction

    function automatic int kp_code(input real g);
        return $rtoi(0.14 / g * 256.0 + 0.5);
    endfunction

    function automatic int ki_code(input real g);
        return $rtoi(1.5e-3 / g * 32768.0 + 0.5);
    endfunction

    // Advance the reference model by one update
    task automatic model_update(input int value);
        int error;
        int base;
        int sum;
        error = 8 - value;
        base = model_run ? model_integ : int'(fine_preset) * 32768;
        sum = base + int'(ki) * error;
        model_integ = sum < 0 ? 0 : (sum > IntegMax ? IntegMax : sum);
        sum = (model_integ + int'(kp) * error * 128 + 16384) >>> 15;
        model_fine = sum < 0 ? 0 : (sum > 1023 ? 1023 : sum);
        model_run = 1'b1;
    endtask

    // Drive one code for one cycle and compare with the model
    task automatic cycle(input int value, inout int mismatches);
        @(negedge ckref);
        tdc = thermometer(value);
        @(posedge ckref);
        model_update(value);
        #1;
        if (fine !== 10'(model_fine)) begin
            mismatches++;
            if (mismatches <= 5) begin
                $display("  at %0t ps code %0d gave fine %0d, model %0d", $time, value, fine,
                         model_fine);
            end
        end
    endtask

    // Pulse reset after a rising edge so that the next one is the first update
    task automatic restart(input int preset, input real g);
        @(posedge ckref);
        #(Period / 8);
        rst_n = 1'b0;
        fine_preset = 10'(preset);
        kp = 11'(kp_code(g));
        ki = 12'(ki_code(g));
        model_run = 1'b0;
        #(Period / 8);
        rst_n = 1'b1;
    endtask

    // Run the closed-loop model and return the cycle after which it stays settled
    task automatic closed_loop(input real g, input real start, input real target,
                               output int settled);
        real theta;
        int value;
        theta = start;
        settled = 0;
        restart(512, g);
        for (int n = 0; n < 200; n++) begin
            value = $rtoi($floor(theta + 0.5)) + 8;
            value = value < 0 ? 0 : (value > 16 ? 16 : value);
            if (value < 7 || value > 9) begin
                settled = n + 1;
            end
            @(negedge ckref);
            tdc = thermometer(value);

            // Read fine before this edge updates it
            @(posedge ckref);
            theta = theta + g * (real'(fine) - target);
        end
    endtask

    initial begin
        int mismatches;
        int settled;
        int seed;
        int value;
        int previous;
        bit monotonic;
        real worst_kp;
        real worst_ki;
        bit fits;

        kp = 11'(kp_code(0.17));
        ki = 12'(ki_code(0.17));

        // Assert reset after time zero so that the flops see its edge
        #1;
        rst_n = 1'b0;

        // Decode clean codes
        for (int c = 0; c <= 16; c++) begin
            tdc = thermometer(c);
            #10;
            check(code == 5'(c), $sformatf("decode clean code %0d", c));
        end
        tdc = 16'h0000;
        #10;
        check(code == 5'd0, "decode all zeros");
        tdc = 16'hffff;
        #10;
        check(code == 5'd16, "decode all ones");

        // Decode bubbles
        tdc = 16'b0000_0011_1111_0111;
        #10;
        check(code == 5'd10, "bubble deep in the ones reads 10");
        tdc = 16'b0000_0100_0000_1111;
        #10;
        check(code == 5'd4, "isolated one among the zeros reads 4");
        tdc = 16'b0000_0001_0111_1111;
        #10;
        check(code == 5'd8, "bubble next to the edge reads 8");
        tdc = 16'b0000_0000_0000_1011;
        #10;
        check(code == 5'd3, "swapped pair at the edge reads 3");
        tdc = 16'b1111_1111_1111_1110;
        #10;
        check(code == 5'd16, "zero at tap 0 of all ones reads 16");
        tdc = 16'b1000_0000_0000_0000;
        #10;
        check(code == 5'd0, "one at tap 15 of all zeros reads 0");
        tdc = 16'b0000_0000_1101_1011;
        #10;
        check(code == 5'd8, "two separate bubbles in the ones read 8");

        // Check gain formats over the range of G
        worst_kp = 0.0;
        worst_ki = 0.0;
        fits = 1'b1;
        for (real g = 0.03; g <= 0.6001; g = g + 0.001) begin
            real kp_ideal;
            real ki_ideal;
            real deviation;
            kp_ideal = 0.14 / g;
            ki_ideal = 1.5e-3 / g;
            fits &= kp_code(g) < 2048 && ki_code(g) < 4096;
            deviation = $abs(kp_code(g) / 256.0 - kp_ideal) / kp_ideal;
            worst_kp = deviation > worst_kp ? deviation : worst_kp;
            deviation = $abs(ki_code(g) / 32768.0 - ki_ideal) / ki_ideal;
            worst_ki = deviation > worst_ki ? deviation : worst_ki;
        end
        check(fits, "Kp and Ki fit their fields for G of 0.03 to 0.6");
        check(kp_code(0.02) < 2048 && ki_code(0.02) < 4096,
              "Kp and Ki fit their fields at G = 0.02");
        check(worst_kp < 0.02, $sformatf("Kp within 2 %% for G of 0.03 to 0.6 (worst %.2f %%)",
                                         100.0 * worst_kp));
        check(worst_ki < 0.02, $sformatf("Ki within 2 %% for G of 0.03 to 0.6 (worst %.2f %%)",
                                         100.0 * worst_ki));

        // Hold the preset in reset
        tdc = thermometer(8);
        #10;
        check(fine == 10'd512, "fine is the preset in reset");
        fine_preset = 10'd77;
        #10;
        check(fine == 10'd77, "fine follows a preset changed in reset");

        // Release reset with zero error
        restart(512, 0.17);
        mismatches = 0;
        cycle(8, mismatches);
        check(fine == 10'd512 && mismatches == 0, "zero error keeps the preset after release");
        check(dut.integ_q == 25'(512 * 32768), "integrator starts from the preset");

        // Step to an early code and check the delay
        @(negedge ckref);
        tdc = thermometer(11);
        #(Period / 2 - 1);
        check(fine == 10'd512, "fine unchanged 1 ps before the next rising edge");
        @(posedge ckref);
        model_update(11);
        #1;
        check(fine < 10'd512, $sformatf("early code 11 lowers fine to %0d", fine));
        check(fine == 10'(model_fine), "early code matches the model");
        check(fine_changed_at == $time - 1, "fine changes on the first rising edge after the code");
        previous = fine;

        // Step to a late code
        cycle(5, mismatches);
        check(fine > 10'(previous), $sformatf("late code 5 raises fine to %0d", fine));
        check(mismatches == 0, "late code matches the model");

        // Compare with the model on random codes and gains
        seed = 7;
        mismatches = 0;
        for (int n = 0; n < 4000; n++) begin
            if (n % 500 == 0) begin
                value = $unsigned($random(seed)) % 1024;
                restart(value, 0.02 + 0.78 * ($unsigned($random(seed)) % 1000) / 1000.0);
            end
            value = $unsigned($random(seed)) % 17;
            if (n % 50 >= 25) begin
                value = 6 + value % 5;
            end
            cycle(value, mismatches);
        end
        check(mismatches == 0, $sformatf("4000 random cycles match the model (%0d mismatches)",
                                         mismatches));

        // Drive the top rail
        restart(1010, 0.03);
        mismatches = 0;
        monotonic = 1'b1;
        previous = 1010;
        for (int n = 0; n < 300; n++) begin
            cycle(0, mismatches);
            monotonic &= fine >= 10'(previous);
            previous = fine;
        end
        check(fine == 10'd1023 && monotonic, "fine rises to 1023 and stays there without wrapping");
        check(dut.integ_q == 25'(IntegMax), "integrator holds at its top rail");
        cycle(8, mismatches);
        check(fine == 10'd1023, "zero error at the top rail keeps 1023");
        cycle(16, mismatches);
        check(fine < 10'd1023 && fine > 10'd968, $sformatf("late rail leaves in one cycle (fine %0d)",
                                                        fine));
        check(mismatches == 0, "top rail matches the model");

        // Drive the bottom rail
        restart(5, 0.03);
        mismatches = 0;
        monotonic = 1'b1;
        previous = 5;
        for (int n = 0; n < 300; n++) begin
            cycle(16, mismatches);
            monotonic &= fine <= 10'(previous);
            previous = fine;
        end
        check(fine == 10'd0 && monotonic, "fine falls to 0 and stays there without wrapping");
        check(dut.integ_q == 25'd0, "integrator holds at its bottom rail");
        cycle(0, mismatches);
        check(fine > 10'd0 && fine < 10'd60, $sformatf("early rail leaves in one cycle (fine %0d)",
                                                     fine));
        check(mismatches == 0, "bottom rail matches the model");

        // Assert reset between edges while running
        restart(100, 0.17);
        mismatches = 0;
        for (int n = 0; n < 5; n++) begin
            cycle(13, mismatches);
        end
        previous = fine;
        @(posedge ckref);
        #(Period / 8);
        rst_n = 1'b0;
        #1;
        check(previous != 100 && fine == 10'd100, "reset returns fine to the preset without a clock");
        #(Period / 8);
        rst_n = 1'b1;
        model_run = 1'b0;
        cycle(10, mismatches);
        check(mismatches == 0 && fine == 10'(model_fine),
              $sformatf("first update after reset starts from the preset (fine %0d)", fine));

        // Settle the closed loop from 6 steps of phase error
        closed_loop(0.17, 6.0, 512.4, settled);
        check(settled <= 40, $sformatf("loop from +6 steps stays within one step after %0d cycles",
                                       settled));
        closed_loop(0.17, -6.0, 511.7, settled);
        check(settled <= 40, $sformatf("loop from -6 steps stays within one step after %0d cycles",
                                       settled));

        // Hold the integrator and step the fine code by an offset
        restart(600, 0.17);
        mismatches = 0;
        for (int n = 0; n < 5; n++) begin
            cycle(6, mismatches);
        end
        previous = (dut.integ_q + 16384) >>> 15;
        seed = dut.integ_q;
        @(negedge ckref);
        hold = 1'b1;
        offset = -8'sd5;
        tdc = thermometer(0);
        repeat (3) @(posedge ckref);
        #1;
        check(fine == 10'(previous - 5) && dut.integ_q == 25'(seed),
              $sformatf("hold gives the rounded integrator minus 5 (fine %0d)", fine));
        @(negedge ckref);
        offset = 8'sd12;
        @(posedge ckref);
        #1;
        check(fine == 10'(previous + 12), $sformatf("offset 12 applies on the next edge (fine %0d)", fine));
        @(negedge ckref);
        hold = 1'b0;
        offset = 8'sd0;
        tdc = thermometer(8);
        @(posedge ckref);
        #1;
        check(fine == 10'(previous) && dut.integ_q == 25'(seed),
              $sformatf("release of hold resumes from the same integrator (fine %0d)", fine));

        // Hold the preset while run is low
        @(negedge ckref);
        run = 1'b0;
        fine_preset = 10'd300;
        tdc = thermometer(3);
        repeat (3) @(posedge ckref);
        #1;
        check(fine == 10'd300, "run low puts the preset on fine");
        @(negedge ckref);
        run = 1'b1;
        #(Period / 2 - 1);
        check(fine == 10'd300, "fine stays at the preset until the first edge with run high");
        @(posedge ckref);
        model_run = 1'b0;
        model_update(3);
        #1;
        mismatches = fine == 10'(model_fine) ? 0 : 1;
        check(mismatches == 0 && fine > 10'd300,
              $sformatf("first update with run high starts from the preset (fine %0d)", fine));

        // Exit non-zero through $fatal when a check failed
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) begin
            $fatal(1, "lawtick_filter_tb: %0d checks failed", failed);
        end
        $finish(0);
    end

endmodule
