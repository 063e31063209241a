// Lawtick logic, divider and output gate as one d_cosim instance

`timescale 1ps / 1ps

// Icarus runs once in an ngspice process, so the model deck has a single
// d_cosim instance. DIV from the divider clocks the logic's counter here.
module lawtick_model_cosim (
    input  logic [19:0] din,
    output logic [24:0] dout
);

    logic        ckref;
    logic        rst_n;
    logic        ck;
    logic        run;
    logic [15:0] tdc;
    logic [22:0] controls;
    logic        div_model;
    logic        ckout;

    assign {ckref, rst_n, ck, run, tdc} = din;

    // Without the clock the deck brings the oscillator's own DIV on the ck
    // input (+div_from_ck), so the logic still counts DIV edges
    logic div_from_ck;
    initial div_from_ck = $test$plusargs("div_from_ck");

    lawtick_ctrl_cosim ctrl (
        .din({ckref, rst_n, div_from_ck ? ck : div_model, tdc}),
        .dout(controls)
    );

    // Controls: bias_en, dco_en, div_rstb, gate_en, div_n[3:0], band[4:0], fine[9:0]
    lawtick_div_cosim divider (
        .din({ck, run, controls[21:19], controls[18:15]}),
        .dout({div_model, ckout})
    );

    assign dout = {controls, div_model, ckout};

    // Writes timed from lock
    // Each line of +after_lock=FILE is DELAY ADDR DATA: the write is taken
    // DELAY reference cycles after the next rise of lock. The wrapper's own
    // script can only give fixed cycles, and the times to lock are not known
    // ahead. The write is placed on the wrapper's bus 1 ps after a rising
    // edge, after the wrapper's own update, and the logic takes it on the
    // next edge, where the wrapper clears the bus again.
    localparam int MaxWrites = 16;
    int delays [MaxWrites];
    int addresses [MaxWrites];
    logic [31:0] values [MaxWrites];
    int queued = 0;
    int taken = 0;
    int countdown = 0;
    logic locked = 1'b0;
    logic placed = 1'b0;

    initial begin
        string path;
        string line;
        int handle;
        int delay;
        int address;
        int value;
        if ($value$plusargs("after_lock=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) begin
                $display("Error: lawtick_model_cosim cannot read %s", path);
            end else begin
                while ($fgets(line, handle) > 0) begin
                    if ($sscanf(line, "%d %d 0x%h", delay, address, value) == 3
                        || $sscanf(line, "%d %d %d", delay, address, value) == 3) begin
                        if (queued == MaxWrites || delay < 1 || address < 0 || address > 7) begin
                            $display("Error: lawtick_model_cosim cannot take \"%s\"", line);
                        end else begin
                            delays[queued] = delay;
                            addresses[queued] = address;
                            values[queued] = value;
                            queued++;
                        end
                    end
                end
                $fclose(handle);
            end
        end
    end

    always @(posedge ckref) begin
        if (placed) begin
            $display("lawtick_model: write at %0t ps address %0d data 0x%h", $time, addresses[taken],
                     values[taken]);
            taken++;
            placed = 1'b0;
        end
        if (countdown > 0) begin
            countdown--;
            if (countdown == 0) begin
                #1;
                ctrl.bus_write = 1'b1;
                ctrl.bus_addr = 3'(addresses[taken]);
                ctrl.bus_wdata = values[taken];
                placed = 1'b1;
            end
        end else if (!placed && taken < queued && ctrl.ctrl.lock && !locked) begin
            countdown = delays[taken];
        end
        locked = ctrl.ctrl.lock;
    end

    // Report the gains that normalisation chose, for the peaking figure
    // G is the GAIN register (1/65536), kp and ki the filter's (1/256, 1/32768).
    always @(ctrl.ctrl.gain or ctrl.ctrl.kp or ctrl.ctrl.ki)
        $strobe("lawtick_ctrl: gain at %0t ps g=%0d kp=%0d ki=%0d", $time, ctrl.ctrl.gain, ctrl.ctrl.kp,
                ctrl.ctrl.ki);

endmodule
