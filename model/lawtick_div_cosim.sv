// Lawtick divider and output gate for d_cosim

`timescale 1ps / 1ps

// The Icarus shim maps the first node of each vector on the A-line to the
// most significant bit, so the deck lists nodes in concatenation order.
module lawtick_div_cosim (
    input  logic [8:0] din,
    output logic [1:0] dout
);

    logic       ck;
    logic       run;
    logic       dco_en;
    logic       div_rstb;
    logic       gate_en;
    logic [3:0] div_n;

    // DCO_EN only goes to the edge record
    assign {ck, run, dco_en, div_rstb, gate_en, div_n} = din;

    // Ratio as the divider's decoder maps it
    function automatic logic [3:0] ratio(input logic [3:0] code);
        if (code < 4'd6) return (code & 4'd1) != 4'd0 ? 4'd7 : 4'd6;
        if (code == 4'd14) return 4'd12;
        if (code > 4'd12) return 4'd11;
        return code;
    endfunction

    // Start in the reset state, because a reset held low from time zero
    // gives the flops no edge
    logic       released;
    logic [3:0] count;
    logic [3:0] active;
    logic       terminal;
    logic       div_model;
    logic [3:0] startup;
    logic       sync1, sync2, enable;

    initial begin
        released = 1'b0;
        count = 4'd0;
        terminal = 1'b1;
        div_model = 1'b0;
        startup = 4'd0;
        {sync2, sync1} = 2'b00;
    end

    // Release on a falling CK edge, as the divider's sync flop does
    always @(negedge ck or negedge div_rstb)
        if (!div_rstb) released <= 1'b0;
        else released <= 1'b1;

    // Count CK periods from each DIV rising edge
    // Reset holds the terminal-count state, so DIV rises on the first CK
    // edge after release. The ratio is taken while in that state, so the
    // period that starts at the next DIV rising edge has it.
    always @(posedge ck or negedge div_rstb)
        if (!div_rstb) begin
            count <= 4'd0;
            terminal <= 1'b1;
            div_model <= 1'b0;
        end else if (released) begin
            if (terminal) begin
                count <= 4'd0;
                terminal <= 1'b0;
                div_model <= 1'b1;
            end else begin
                count <= count + 4'd1;
                terminal <= ({1'b0, count} + 5'd2 == {1'b0, active});
                div_model <= ({1'b0, count} + 5'd1 < {2'b00, active[3:1]});
            end
        end

    // Hold the ratio latches open in reset and in the terminal-count cycle
    always_latch
        if (!div_rstb || terminal) active = ratio(div_n);

    // Count 4 CK edges after RUN rises before the gate may open
    always @(posedge ck or negedge run)
        if (!run) startup <= 4'd0;
        else startup <= {startup[2:0], 1'b1};

    // Pass GATE_EN through two flops into a latch open while CK is low
    always @(posedge ck or negedge startup[3])
        if (!startup[3]) {sync2, sync1} <= 2'b00;
        else {sync2, sync1} <= {sync1, gate_en};

    always_latch
        if (!ck) enable = sync2;

    assign dout = {div_model, ck & enable};

    // Write each edge of the outputs and enables when +edges names a file
    string path;
    integer edges_file;
    initial begin
        edges_file = 0;
        if ($value$plusargs("edges=%s", path)) begin
            edges_file = $fopen(path, "w");
            if (edges_file == 0) $display("Error: lawtick_div_cosim cannot open %s", path);
            else $fdisplay(edges_file, "# time_ps div ckout gate_en dco_en run");
        end
    end

    always @(dout or gate_en or dco_en or run)
        if (edges_file != 0)
            $fdisplay(edges_file, "%0t %b %b %b %b %b", $time, dout[1], dout[0], gate_en, dco_en, run);

endmodule
