// Loop filter activity replay

`timescale 1ps / 1ps

module lawtick_filter_activity_tb;

    localparam int Period = 4000;
    localparam int RetimeDelay = 25;
    localparam int MaxCycles = 1 << 20;

    logic ckref = 1'b0;
    logic rst_n = 1'b1;
    logic [15:0] tdc = '0;
    logic [7:0] fine_preset;
    logic [10:0] kp;
    logic [11:0] ki;
    logic [4:0] code;
    logic [7:0] fine;

    logic [15:0] words [0:MaxCycles - 1];
    string words_file;
    string vcd_file;
    string fine_file;
    int cycles;
    int preset_arg;
    int kp_arg;
    int ki_arg;
    int log;

    lawtick_filter dut (
        .ckref(ckref),
        .rst_n(rst_n),
        .tdc(tdc),
        .fine_preset(fine_preset),
        .kp(kp),
        .ki(ki),
        .code(code),
        .fine(fine)
    );

    always #(Period / 2) ckref = ~ckref;

    // Read the arguments
    initial begin
        if (!$value$plusargs("words=%s", words_file)
            || !$value$plusargs("cycles=%d", cycles)
            || !$value$plusargs("vcd=%s", vcd_file)
            || !$value$plusargs("fine_log=%s", fine_file)
            || !$value$plusargs("fine_preset=%d", preset_arg)
            || !$value$plusargs("kp=%d", kp_arg)
            || !$value$plusargs("ki=%d", ki_arg)) begin
            $fatal(1, "Error: lawtick_filter_activity_tb needs +words +cycles +vcd +fine_log +fine_preset +kp +ki");
        end
        if (cycles < 1 || cycles > MaxCycles) begin
            $fatal(1, "Error: lawtick_filter_activity_tb +cycles=%0d out of range", cycles);
        end
        if (preset_arg < 0 || preset_arg > 255 || kp_arg < 0 || kp_arg > 2047
            || ki_arg < 0 || ki_arg > 4095) begin
            $fatal(1, "Error: lawtick_filter_activity_tb preset or gain out of range");
        end
        fine_preset = preset_arg[7:0];
        kp = kp_arg[10:0];
        ki = ki_arg[11:0];

        for (int k = 0; k < cycles; k++) begin
            words[k] = 'x;
        end
        $readmemh(words_file, words, 0, cycles - 1);
        for (int k = 0; k < cycles; k++) begin
            if ($isunknown(words[k])) begin
                $fatal(1, "Error: lawtick_filter_activity_tb word %0d of %s is missing", k, words_file);
            end
        end
        log = $fopen(fine_file, "w");
        if (log == 0) begin
            $fatal(1, "Error: lawtick_filter_activity_tb cannot write %s", fine_file);
        end
    end

    // Reset with an edge, then replay one word per reference cycle
    // Each word is applied just after a falling edge, as the retiming flops do,
    // and the window for activity starts there, so reset is left out of it.
    initial begin
        tdc = 16'h00ff;
        #(Period / 4) rst_n = 1'b0;
        repeat (2) @(negedge ckref);
        $dumpfile(vcd_file);
        $dumpvars(2, dut);
        rst_n = 1'b1;
        for (int k = 0; k < cycles; k++) begin
            #(RetimeDelay) tdc = words[k];
            @(posedge ckref);
            #(Period / 4) $fdisplay(log, "%0d %0d %0d", k, code, fine);
            @(negedge ckref);
        end
        $dumpflush;
        $fclose(log);
        $display("lawtick_filter_activity_tb: replayed %0d cycles", cycles);
        $finish;
    end

endmodule
