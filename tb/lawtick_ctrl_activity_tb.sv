// Control logic activity replay

`timescale 1ps / 1ps

module lawtick_ctrl_activity_tb;

    localparam int Period = 4000;
    localparam int RetimeDelay = 25;
    localparam int DivDelay = 500;
    localparam int MaxCycles = 1 << 20;
    localparam int MaxWrites = 1024;

    logic ckref = 1'b0;
    logic div = 1'b0;
    logic rst_n = 1'b1;
    logic [15:0] tdc = 16'h00ff;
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

    logic [15:0] words [0:MaxCycles - 1];
    logic [63:0] writes [0:MaxWrites - 1];
    string words_file;
    string writes_file;
    string vcd_file;
    string log_file;
    int cycles;
    int write_count;
    int dump_from;
    int next_write;
    int log;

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

    // Run both clocks at the reference rate, as in lock
    // DIV rises away from the CKREF edges, so the zero-delay cell models see
    // no race between the two clock domains.
    always #(Period / 2) ckref = ~ckref;

    initial begin
        #(DivDelay);
        forever #(Period / 2) div = ~div;
    end

    // Read the arguments
    initial begin
        if (!$value$plusargs("words=%s", words_file)
            || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("writes=%s", writes_file)
            || !$value$plusargs("write_count=%d", write_count)
            || !$value$plusargs("dump_from=%d", dump_from)
            || !$value$plusargs("vcd=%s", vcd_file)
            || !$value$plusargs("log=%s", log_file)) begin
            $fatal(1, "Error: lawtick_ctrl_activity_tb needs +words +cycles +writes +write_count +dump_from +vcd +log");
        end
        if (cycles < 1 || cycles > MaxCycles) begin
            $fatal(1, "Error: lawtick_ctrl_activity_tb +cycles=%0d out of range", cycles);
        end
        if (write_count < 0 || write_count > MaxWrites) begin
            $fatal(1, "Error: lawtick_ctrl_activity_tb +write_count=%0d out of range", write_count);
        end
        if (dump_from < 1 || dump_from > cycles) begin
            $fatal(1, "Error: lawtick_ctrl_activity_tb +dump_from=%0d out of range", dump_from);
        end

        for (int k = 0; k < cycles; k++) begin
            words[k] = 'x;
        end
        $readmemh(words_file, words, 0, cycles - 1);
        for (int k = 0; k < cycles; k++) begin
            if ($isunknown(words[k])) begin
                $fatal(1, "Error: lawtick_ctrl_activity_tb word %0d of %s is missing", k, words_file);
            end
        end

        for (int k = 0; k < write_count; k++) begin
            writes[k] = 'x;
        end
        if (write_count > 0) begin
            $readmemh(writes_file, writes, 0, write_count - 1);
        end
        for (int k = 0; k < write_count; k++) begin
            if ($isunknown(writes[k])) begin
                $fatal(1, "Error: lawtick_ctrl_activity_tb write %0d of %s is missing", k, writes_file);
            end
        end

        log = $fopen(log_file, "w");
        if (log == 0) begin
            $fatal(1, "Error: lawtick_ctrl_activity_tb cannot write %s", log_file);
        end
    end

    // Reset, then replay one cycle at a time
    // A write is presented with the TDC word after the falling edge ahead of
    // its cycle's rising edge, which samples both. Outside writes the bus reads
    // STATUS, as in the d_cosim wrapper.
    initial begin
        next_write = 0;
        #(Period / 4) rst_n = 1'b0;
        repeat (2) @(negedge ckref);
        if (dump_from == 1) begin
            $dumpfile(vcd_file);
            $dumpvars(2, dut);
        end
        rst_n = 1'b1;
        for (int k = 1; k <= cycles; k++) begin
            #(RetimeDelay);
            tdc = words[k - 1];
            if (next_write < write_count && writes[next_write][63:40] == 24'(k)) begin
                bus_write = 1'b1;
                bus_addr = writes[next_write][34:32];
                bus_wdata = writes[next_write][31:0];
                next_write++;
            end else begin
                bus_write = 1'b0;
                bus_addr = 3'd1;
                bus_wdata = '0;
            end
            @(posedge ckref);
            #(Period / 4);
            $fdisplay(log, "%0d %h %b %b %b %b %0d %0d %0d", k, bus_rdata, bias_en, dco_en, div_rstb,
                      gate_en, div_n, band, fine);
            @(negedge ckref);
            if (k + 1 == dump_from) begin
                $dumpfile(vcd_file);
                $dumpvars(2, dut);
            end
        end
        $dumpflush;
        $fclose(log);
        if (next_write != write_count) begin
            $fatal(1, "Error: lawtick_ctrl_activity_tb made %0d of %0d writes", next_write, write_count);
        end
        $display("lawtick_ctrl_activity_tb: replayed %0d cycles and %0d writes", cycles, write_count);
        $finish;
    end

endmodule
