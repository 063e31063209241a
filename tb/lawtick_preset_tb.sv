// Lawtick preset start through the d_cosim wrapper

`timescale 1ps / 1ps

module lawtick_preset_tb;

    localparam int PresetFine = 579;
    localparam int PresetBand = 11;
    localparam int HoldCycles = 8;
    localparam int WriteCycle = 20;
    localparam int BiasCycles = 250;

    logic rst_n = 1'b1;
    logic ckref;
    logic div;
    logic [15:0] tdc;
    logic [22:0] dout;
    logic bias_en;
    logic dco_en;
    logic div_rstb;
    logic gate_en;
    logic [3:0] div_n;
    logic [4:0] band;
    logic [9:0] fine;

    int passed = 0;
    int failed = 0;
    int cycle = 0;
    int first_update = 0;
    int lock_cycle = 0;
    int gate_cycle = 0;
    int held = 0;
    int bias_cycle = 0;
    int dco_cycle = 0;
    bit ok;

    assign {bias_en, dco_en, div_rstb, gate_en, div_n, band, fine} = dout;

    lawtick_ctrl_cosim wrapper (
        .din({ckref, rst_n, div, tdc}),
        .dout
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
        .tdc
    );

    task automatic check(input bit condition, input string name);
        if (condition) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s", name);
        end
    endtask

    // Record the cycle of the first update, of lock and of the open gate
    always @(posedge ckref) begin
        if (rst_n) begin
            cycle++;
            #1;
            if (bias_en && bias_cycle == 0) begin
                bias_cycle = cycle;
            end
            if (dco_en && dco_cycle == 0) begin
                dco_cycle = cycle;
            end
            if (dco_en && fine == 10'(PresetFine) && first_update == 0) begin
                held++;
            end else if (dco_en && first_update == 0) begin
                first_update = cycle;
            end
            if (wrapper.ctrl.lock && lock_cycle == 0) begin
                lock_cycle = cycle;
            end
            if (gate_en && gate_cycle == 0) begin
                gate_cycle = cycle;
            end
        end
    end

    initial begin
        string corner;
        if (!$value$plusargs("corner=%s", corner)) begin
            corner = "tests/cases/logic_tt.txt";
        end
        plant.load(corner, ok);
        check(ok, $sformatf("plant parameters from %s", corner));

        // Give the reset an edge, and release it between reference edges
        #1 rst_n = 1'b0;
        #5000 rst_n = 1'b1;

        // Check the one good line of a malformed script
        if ($test$plusargs("malformed")) begin
            repeat (20) @(posedge ckref);
            #1;
            check(wrapper.ctrl.gain == 16'd100 && wrapper.next_write == 1,
                  $sformatf("only the good line wrote GAIN (%0d, %0d writes)", wrapper.ctrl.gain,
                            wrapper.next_write));
            $display("preset: %0d passed, %0d failed", passed, failed);
            $display("failures = %0d", failed);
            $finish(0);
        end

        repeat (850) @(posedge ckref);
        #1;
        check(bias_cycle == WriteCycle + 1 && dco_cycle == bias_cycle + BiasCycles,
              $sformatf("BIAS_EN rose on cycle %0d (%0d), DCO_EN after the bias wait on cycle %0d (%0d)",
                        WriteCycle + 1, bias_cycle, WriteCycle + 1 + BiasCycles, dco_cycle));
        check(band == 5'(PresetBand), $sformatf("band is the preset %0d (%0d)", PresetBand, band));
        check(held == HoldCycles, $sformatf("fine held the preset for %0d cycles (%0d)", HoldCycles,
                                            held));
        check(first_update == WriteCycle + 1 + BiasCycles + HoldCycles,
              $sformatf("first filter update on cycle %0d (%0d)", WriteCycle + 1 + BiasCycles + HoldCycles,
                        first_update));
        check(lock_cycle != 0 && lock_cycle < 300 + BiasCycles, $sformatf("lock declared on cycle %0d", lock_cycle));
        check(gate_cycle == lock_cycle + 1 && gate_en, $sformatf("gate opened on cycle %0d", gate_cycle));
        check(wrapper.ctrl.state == 4'd6, $sformatf("state is locked (%0d)", wrapper.ctrl.state));
        check(plant.code >= 6 && plant.code <= 10, $sformatf("TDC code %0d near 8", plant.code));
        check($abs(plant.frequency - 3.0e9) < 2.0e6,
              $sformatf("DCO at %.4f GHz", plant.frequency / 1e9));

        $display("preset: %0d passed, %0d failed", passed, failed);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
