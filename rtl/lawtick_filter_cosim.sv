// Lawtick loop filter for d_cosim

`timescale 1ps / 1ps

// The Icarus shim maps the first node of each vector on the A-line to the
// most significant bit, so the deck lists nodes in concatenation order.
module lawtick_filter_cosim (
    input  logic [17:0] din,
    output logic [9:0]  dout
);

    logic        ckref;
    logic        rst_n;
    logic [15:0] tdc;
    logic [9:0]  fine_preset;
    logic [10:0] kp;
    logic [11:0] ki;
    logic [4:0]  code;

    assign {ckref, rst_n, tdc} = din;

    // Read one setting from the sim_args of the model
    // A missing or out-of-range value is reported on a line that starts with
    // "Error", because the bench scripts stop on such a line in the ngspice log.
    function automatic int setting(input string name, input int limit);
        int value;
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("Error: lawtick_filter_cosim has no +%s", name);
            return 0;
        end
        if (value < 0 || value > limit) begin
            $display("Error: lawtick_filter_cosim +%s=%0d is outside 0 to %0d", name, value, limit);
            return 0;
        end
        return value;
    endfunction

    initial begin
        fine_preset = 10'(setting("fine_preset", 1023));
        kp = 11'(setting("kp", 2047));
        ki = 12'(setting("ki", 4095));
        $display("lawtick_filter_cosim: fine_preset %0d, kp %0d/256, ki %0d/32768", fine_preset,
                 kp, ki);
    end

    lawtick_filter filter (
        .ckref,
        .rst_n,
        .tdc,
        .fine_preset,
        .kp,
        .ki,
        .run(1'b1),
        .hold(1'b0),
        .offset(8'sd0),
        .code,
        .fine(dout)
    );

endmodule
