// Lawtick control logic reset test

`timescale 1ps / 1ps

module lawtick_reset_tb;

    localparam int Period = 4000;

    logic ckref = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n = 1'b1;
    logic div = 1'b0;
    logic [15:0] tdc = 16'h00ff;
    logic bus_write = 1'b0;
    logic [2:0] bus_addr = 3'd0;
    logic [31:0] bus_wdata = '0;
    logic [31:0] bus_rdata;
    logic bias_en;
    logic dco_en;
    logic div_rstb;
    logic gate_en;
    logic [3:0] div_n;
    logic [4:0] band;
    logic [9:0] fine;

    int unknowns = 0;
    int checks = 0;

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

    always #(Period / 2) if (clock_on) ckref = ~ckref;
    always #(Period / 6) if (clock_on) div = ~div;

    // Count unknown or floating bits on every output, with every address read
    task automatic sweep(input string when, output int found);
        logic [23:0] outputs;
        found = 0;
        outputs = {bias_en, dco_en, div_rstb, gate_en, div_n, band, fine};
        for (int k = 0; k < 24; k++) begin
            found += $isunknown(outputs[k]);
        end
        for (int addr = 0; addr < 8; addr++) begin
            bus_addr = 3'(addr);
            #1;
            for (int k = 0; k < 32; k++) begin
                if ($isunknown(bus_rdata[k])) begin
                    found++;
                    if (found <= 8) begin
                        $display("  unknown bus_rdata[%0d] at address %0d %s", k, addr, when);
                    end
                end
            end
        end
        if ($isunknown(outputs)) begin
            $display("  unknown outputs %b %s", outputs, when);
        end
        $display("reset: %s, %0d unknown bits", when, found);
    endtask

    task automatic check_after(input string when);
        int found;
        sweep(when, found);
        checks++;
        unknowns += found;
    endtask

    initial begin
        int found;

        // Check that the sweep sees the flops unknown before any reset
        #5;
        sweep("before reset, as a test of the sweep", found);
        if (found == 0) begin
            $fatal(1, "Error: the sweep found no unknown bit before reset");
        end

        // Assert reset with the clock stopped, as at power-up
        #5;
        rst_n = 1'b0;
        #10;
        check_after("in reset, clock stopped");

        // Run the clocks in reset
        clock_on = 1'b1;
        repeat (3) @(posedge ckref);
        #10;
        check_after("in reset, clocks running");

        // Release between edges and run
        @(negedge ckref);
        rst_n = 1'b1;
        @(posedge ckref);
        #10;
        check_after("first edge after release");
        repeat (300) @(posedge ckref);
        #10;
        check_after("300 cycles after release");

        // Start a cold start and reset in the middle of band search
        @(negedge ckref);
        bus_write = 1'b1;
        bus_addr = 3'd0;
        bus_wdata = 32'h0000_10c1;
        @(negedge ckref);
        bus_write = 1'b0;
        repeat (400) @(posedge ckref);
        #10;
        check_after("during band search");
        #100;
        rst_n = 1'b0;
        #10;
        check_after("reset during band search");
        @(negedge ckref);
        rst_n = 1'b1;
        repeat (5) @(posedge ckref);
        #10;
        check_after("after the second release");

        $display("reset: %0d sweeps", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end


endmodule
