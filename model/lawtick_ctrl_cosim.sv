// Lawtick control logic for d_cosim

`timescale 1ps / 1ps

// The Icarus shim maps the first node of each vector on the A-line to the
// most significant bit, so the deck lists nodes in concatenation order.
module lawtick_ctrl_cosim (
    input  logic [18:0] din,
    output logic [22:0] dout
);

    localparam int MaxWrites = 1024;

    logic        ckref;
    logic        rst_n;
    logic        div;
    logic [15:0] tdc;
    logic        bus_write = 1'b0;
    logic [2:0]  bus_addr = 3'd1;
    logic [31:0] bus_wdata = '0;
    logic [31:0] bus_rdata;
    logic        bias_en;
    logic        dco_en;
    logic        div_rstb;
    logic        gate_en;
    logic [3:0]  div_n;
    logic [4:0]  band;
    logic [9:0]  fine;

    assign {ckref, rst_n, div, tdc} = din;
    assign dout = {bias_en, dco_en, div_rstb, gate_en, div_n, band, fine};

    lawtick_ctrl ctrl (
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

    int write_cycle [MaxWrites];
    int write_addr [MaxWrites];
    logic [31:0] write_data [MaxWrites];
    int writes = 0;
    int next_write = 0;
    int cycle = 0;
    int trace = 0;

    // Read the register writes
    // Each line is CYCLE ADDR DATA, in rising cycles. A line that does not
    // parse is reported and skipped.
    initial begin
        string path;
        string line;
        string word;
        int handle;
        int number;
        int fields;
        int line_cycle;
        int line_addr;
        int line_data;
        int last_cycle;

        last_cycle = 0;
        if ($value$plusargs("script=%s", path)) begin
            handle = $fopen(path, "r");
            if (handle == 0) begin
                $display("Error: lawtick_ctrl_cosim cannot read %s", path);
            end else begin
                number = 0;
                while ($fgets(line, handle) > 0) begin
                    number++;
                    fields = $sscanf(line, "%s", word);
                    if (fields < 1 || word.substr(0, 0) == "#") begin
                        continue;
                    end
                    if (word.len() == 0) begin
                        continue;
                    end
                    parse_write(line, fields, line_cycle, line_addr, line_data);
                    if (fields != 3) begin
                        $display("Error: lawtick_ctrl_cosim %s line %0d: cannot read \"%s\"", path,
                                 number, trim(line));
                    end else if (line_cycle < 1 || line_cycle <= last_cycle) begin
                        $display("Error: lawtick_ctrl_cosim %s line %0d: cycle %0d is not after the last write",
                                 path, number, line_cycle);
                    end else if (line_addr < 0 || line_addr > 7) begin
                        $display("Error: lawtick_ctrl_cosim %s line %0d: address %0d is outside 0 to 7",
                                 path, number, line_addr);
                    end else if (writes == MaxWrites) begin
                        $display("Error: lawtick_ctrl_cosim %s line %0d: more than %0d writes", path,
                                 number, MaxWrites);
                    end else begin
                        write_cycle[writes] = line_cycle;
                        write_addr[writes] = line_addr;
                        write_data[writes] = line_data;
                        writes++;
                        last_cycle = line_cycle;
                    end
                end
                $fclose(handle);
                $display("lawtick_ctrl_cosim: %0d register writes from %s", writes, path);
            end
        end

        if ($value$plusargs("trace=%s", path)) begin
            trace = $fopen(path, "w");
            if (trace == 0) begin
                $display("Error: lawtick_ctrl_cosim cannot write %s", path);
            end else begin
                $fdisplay(trace, "# cycle time_ps state lock code fine band gate_en dco_en cal_failed");
            end
        end
    end

    function automatic string trim(input string text);
        int last;
        last = text.len() - 1;
        while (last >= 0 && (text[last] == "\n" || text[last] == "\r")) begin
            last--;
        end
        return text.substr(0, last);
    endfunction

    // Read one write line, with DATA in decimal or 0x hex
    task automatic parse_write(input string text, output int count, output int line_cycle,
                               output int line_addr, output int line_data);
        string cycle_word;
        string addr_word;
        string data_word;
        string rest;
        count = $sscanf(text, "%s %s %s %s", cycle_word, addr_word, data_word, rest);
        line_cycle = 0;
        line_addr = 0;
        line_data = 0;
        if (count != 3 || !decimal_only(cycle_word) || !decimal_only(addr_word)
            || cycle_word.len() > 9 || addr_word.len() > 9) begin
            count = 0;
        end else if (data_word.len() > 2 && (data_word.substr(0, 1) == "0x"
                                             || data_word.substr(0, 1) == "0X")) begin
            data_word = data_word.substr(2, data_word.len() - 1);
            if (!hex_only(data_word) || data_word.len() > 8) begin
                count = 0;
            end
            line_data = data_word.atohex();
        end else if (!decimal_only(data_word) || data_word.len() > 10
                     || (data_word.len() == 10 && data_word > "4294967295")) begin
            count = 0;
        end else begin
            line_data = data_word.atoi();
        end
        line_cycle = cycle_word.atoi();
        line_addr = addr_word.atoi();
    endtask

    function automatic bit decimal_only(input string text);
        if (text.len() == 0) begin
            return 1'b0;
        end
        for (int k = 0; k < text.len(); k++) begin
            if (text[k] < "0" || text[k] > "9") begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    function automatic bit hex_only(input string text);
        for (int k = 0; k < text.len(); k++) begin
            if (!((text[k] >= "0" && text[k] <= "9") || (text[k] >= "a" && text[k] <= "f")
                  || (text[k] >= "A" && text[k] <= "F"))) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    // Set up the write of the next cycle
    task automatic present(input int upcoming);
        if (next_write < writes && write_cycle[next_write] == upcoming) begin
            bus_write <= 1'b1;
            bus_addr <= 3'(write_addr[next_write]);
            bus_wdata <= write_data[next_write];
            next_write++;
        end else begin
            bus_write <= 1'b0;
            bus_addr <= 3'd1;
            bus_wdata <= '0;
        end
    endtask

    // Count cycles from the release of reset
    always @(negedge rst_n) begin
        cycle = 0;
        next_write = 0;
        bus_write <= 1'b0;
    end

    always @(posedge rst_n) begin
        present(1);
    end

    // Trace the codes that an asynchronous reset puts out, between cycles.
    // Only a reset after a traced cycle writes a row, so a trace that starts
    // in reset begins with cycle 1.
    bit traced = 1'b0;
    always @(negedge rst_n)
        if (traced && trace != 0)
            $fstrobe(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, $time, ctrl.state,
                     ctrl.lock, ctrl.code, fine, band, gate_en, dco_en, ctrl.cal_failed);

    always @(posedge ckref) begin
        if (rst_n === 1'b1) begin
            cycle++;
            present(cycle + 1);
            if (trace != 0) begin
                traced = 1'b1;
                $fstrobe(trace, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", cycle, $time, ctrl.state,
                         ctrl.lock, ctrl.code, fine, band, gate_en, dco_en, ctrl.cal_failed);
            end
        end
    end

endmodule
