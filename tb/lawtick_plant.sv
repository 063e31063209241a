// Lawtick loop plant for the logic testbenches

`timescale 1ps / 1fs

module lawtick_plant (
    input  logic        bias_en,
    input  logic        dco_en,
    input  logic        div_rstb,
    input  logic [3:0]  div_n,
    input  logic [4:0]  band,
    input  logic [9:0]  fine,
    output logic        ckref,
    output logic        div,
    output logic [15:0] tdc
);

    localparam real Period = 4000.0;
    localparam real RetimeDelay = 20.0;

    // Oscillator: f = fi / (1 + td fi), fi = unit * (base + band + lsb * fine)
    real unit_hz = 0.158e9;
    real base = 6.38;
    real lsb = 1.0 / 141.0;
    real td = 38.8e-12;
    real tau = 6.27e-12;
    real tdc_offset = -0.5;
    real odd_narrow = 0.0;
    real scale = 1.0;
    int step_code = 2000;
    real step_codes = 0.0;

    // Divider and TDC state
    real cycles = 0.0;
    int divide_by = 12;
    int code = 0;
    real frequency = 0.0;
    real lead = 0.0;
    longint edges = 0;
    bit enabled = 1'b1;

    initial begin
        ckref = 1'b0;
        div = 1'b0;
        tdc = '0;
    end

    // Read one corner file of name and value lines
    task automatic load(input string path, output bit ok);
        int handle;
        int count;
        string line;
        string name;
        real value;
        ok = 1'b1;
        handle = $fopen(path, "r");
        if (handle == 0) begin
            $display("Error: lawtick_plant cannot read %s", path);
            ok = 1'b0;
            return;
        end
        while ($fgets(line, handle) > 0) begin
            count = $sscanf(line, "%s %f", name, value);
            if (count < 1 || name.substr(0, 0) == "#") begin
                continue;
            end
            if (count != 2) begin
                $display("Error: lawtick_plant %s: cannot read \"%s\"", path, line);
                ok = 1'b0;
                continue;
            end
            if (name == "unit_ghz") begin
                unit_hz = value * 1e9;
            end else if (name == "base_units") begin
                base = value;
            end else if (name == "fine_lsb_units") begin
                lsb = value;
            end else if (name == "td_ps") begin
                td = value * 1e-12;
            end else if (name == "tau_ps") begin
                tau = value * 1e-12;
            end else if (name == "tdc_offset") begin
                tdc_offset = value;
            end else if (name == "tdc_odd_narrow") begin
                odd_narrow = value;
            end else begin
                $display("Error: lawtick_plant %s: unknown name %s", path, name);
                ok = 1'b0;
            end
        end
        $fclose(handle);
    endtask

    function automatic real ideal(input int band_code, input real fine_code);
        real fine_used;
        fine_used = fine_code >= step_code ? fine_code - step_codes : fine_code;
        return scale * unit_hz * (base + band_code + lsb * fine_used);
    endfunction

    function automatic real actual(input int band_code, input real fine_code);
        real fi;
        fi = ideal(band_code, fine_code);
        return fi / (1.0 + td * fi);
    endfunction

    // Fine gain in Hz a code, and G at a code for a ratio
    function automatic real kdco(input int band_code, input real fine_code);
        real fi;
        fi = ideal(band_code, fine_code);
        return scale * unit_hz * lsb / ((1.0 + td * fi) * (1.0 + td * fi));
    endfunction

    function automatic real gain(input int band_code, input real fine_code, input int ratio);
        return kdco(band_code, fine_code) / (ratio * 250.0e6 * 250.0e6 * tau);
    endfunction

    // Fine code, fractional, that gives a frequency in a band
    function automatic real fine_for(input int band_code, input real target_hz);
        real fi;
        fi = target_hz / (1.0 - td * target_hz);
        return (fi / (scale * unit_hz) - base - band_code) / lsb;
    endfunction

    // Code of a position in steps, odd codes narrower than even ones
    // The boundary below code k sits at k - 0.5, moved by half the width
    // difference, so odd codes are 1 - odd_narrow wide and even ones 1 + odd_narrow.
    function automatic real boundary(input int k);
        return k - 0.5 + ((k % 2 != 0) ? odd_narrow / 2.0 : -odd_narrow / 2.0);
    endfunction

    function automatic int quantise(input real position);
        int value;
        value = $rtoi($floor(position + 0.5) + 100.0) - 100;
        if (position < boundary(value)) begin
            value--;
        end else if (position >= boundary(value + 1)) begin
            value++;
        end
        return value < 0 ? 0 : (value > 16 ? 16 : value);
    endfunction

    // Run the reference
    always begin
        #(Period / 2.0) ckref = 1'b1;
        #(Period / 2.0) ckref = 1'b0;
    end

    // Run DIV from now until a time at the current frequency
    // DIV rises when the count of DCO cycles reaches N and falls at N / 2, and
    // N is loaded at each rising edge of DIV. While DIV_RSTB is low DIV stays
    // low, and after it rises DIV rises ReleaseCycles DCO cycles later, as the
    // divider does 0.5 to 1.5 CK periods after its release.
    localparam real ReleaseCycles = 1.0;
    bit held = 1'b1;
    realtime phase_time = 0.0;

    task automatic advance(input real end_time);
        real now;
        real target;
        real wait_time;
        if (!div_rstb || frequency <= 0.0) begin
            held = 1'b1;
            cycles = 0.0;
            div = 1'b0;
            divide_by = div_n;
            #(end_time - $realtime);
            phase_time = $realtime;
            return;
        end
        now = $realtime;
        if (held) begin
            held = 1'b0;
            div = 1'b0;
            divide_by = div_n;
            cycles = divide_by - ReleaseCycles;
        end else begin
            cycles = cycles + (now - phase_time) * 1e-12 * frequency;
        end
        while (1) begin
            target = div ? divide_by / 2.0 : divide_by;
            wait_time = (target - cycles) / frequency * 1e12;
            wait_time = wait_time < 0.0 ? 0.0 : wait_time;
            if (now + wait_time >= end_time) begin
                cycles = cycles + (end_time - now) * 1e-12 * frequency;
                #(end_time - $realtime);
                break;
            end
            // An edge inside the first picosecond keeps its excess phase
            #(wait_time);
            now = now + wait_time;
            if (div) begin
                cycles = cycles > target ? cycles : target;
                div = 1'b0;
            end else begin
                cycles = cycles > target ? cycles - target : 0.0;
                div = 1'b1;
                divide_by = div_n;
            end
        end
        phase_time = $realtime;
    endtask

    // Advance the oscillator phase through each reference cycle
    // At each rising edge the TDC samples the phase, and its bits change on
    // the falling edge. The codes are read 1 ps after the edge and apply
    // from the edge. DIV_RSTB is read 1 ps after each edge of CKREF.
    initial begin
        int value;
        real first_edge;
        real stop;
        @(posedge ckref);
        first_edge = $realtime;
        phase_time = first_edge;
        forever begin
            // Sample the TDC
            edges++;
            if (frequency <= 0.0 || !div_rstb) begin
                lead = -1.0;
                value = 0;
            end else begin
                lead = div ? cycles / frequency : -(divide_by - cycles) / frequency;
                value = quantise(8.0 + tdc_offset + lead / tau);
            end
            code = value;
            tdc <= #(Period / 2.0 + RetimeDelay) 16'((32'd1 << value) - 1);

            // Read the codes
            // Times are kept from the first edge, so rounding never accumulates.
            #(first_edge + edges * Period - Period + 1.0 - $realtime);
            stop = first_edge + edges * Period;
            frequency = (dco_en && enabled) ? actual(band, fine) : 0.0;

            // Run to the falling edge, then on to the next rising edge
            advance(stop - Period / 2.0 + 1.0);
            advance(stop);
        end
    end

endmodule
