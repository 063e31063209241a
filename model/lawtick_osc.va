// Lawtick behavioural oscillator, divider phase and TDC

`include "constants.vams"
`include "disciplines.vams"

module lawtick_osc(band4, band3, band2, band1, band0,
                   fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0,
                   dco_en, div_n3, div_n2, div_n1, div_n0, drift,
                   ck, div, tdc15, tdc14, tdc13, tdc12, tdc11, tdc10, tdc9, tdc8,
                   tdc7, tdc6, tdc5, tdc4, tdc3, tdc2, tdc1, tdc0, lead, run);

    input band4, band3, band2, band1, band0;
    input fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    input dco_en, div_n3, div_n2, div_n1, div_n0, drift;
    output ck, div, lead, run;
    output tdc15, tdc14, tdc13, tdc12, tdc11, tdc10, tdc9, tdc8;
    output tdc7, tdc6, tdc5, tdc4, tdc3, tdc2, tdc1, tdc0;
    electrical band4, band3, band2, band1, band0;
    electrical fine9, fine8, fine7, fine6, fine5, fine4, fine3, fine2, fine1, fine0;
    electrical dco_en, div_n3, div_n2, div_n1, div_n0, drift;
    electrical ck, div, lead, run;
    electrical tdc15, tdc14, tdc13, tdc12, tdc11, tdc10, tdc9, tdc8;
    electrical tdc7, tdc6, tdc5, tdc4, tdc3, tdc2, tdc1, tdc0;
    electrical dph, dpsi, stop, late;

    // Supply and oscillator
    parameter real vdd = 0.7 from (0:inf);
    parameter real fu = 0.16e9 from (0:inf);
    parameter real base = 6.0 from [0:inf);
    parameter real dfi = 0.16e9 / 141.0 from [0:inf);
    parameter real td = 40e-12 from [0:inf);
    parameter real df = 0.0;
    parameter real fnom = 3e9 from (0:inf);

    // Stop: RUN falls trun after the first falling CK edge once DCO_EN is
    // low, or tforce after DCO_EN falls if no edge comes
    parameter real trun = 8e-12 from (0:inf);
    parameter real tforce = 3.4e-9 from (0:inf);

    // One fine step off by dnl_lsb LSB, the step into dnl_code, for runs
    // with the worst DAC of the mismatch run (none by default)
    parameter real dnl_code = 0 from [0:1023];
    parameter real dnl_lsb = 0.0;

    // Weight of each fine bit and of each unary cell in LSB, as the running
    // DCO gives them (binary by default)
    parameter real weight0 = 1.0;
    parameter real weight1 = 2.0;
    parameter real weight2 = 4.0;
    parameter real weight3 = 8.0;
    parameter real weight4 = 16.0;
    parameter real weight5 = 32.0;
    parameter real weight_unary = 64.0;

    // Reference schedule and TDC
    parameter real tref = 4e-9 from (0:inf);
    parameter real tref0 = 1e-9;
    parameter real tau = 6e-12 from (0:inf);
    parameter real zero = 0.0;
    parameter real psi0 = 0.0;

    // Waveforms
    parameter real tedge = 18e-12 from (0:inf);
    parameter real steps = 20 from [0:inf);

    real logic_width, en, band, fine, fine_code, ratio, fideal, f, fdiv, started;
    real phase, cycle, window, kept, stopped, running;
    real psi, excess, lead_time, code, gain;
    integer rounded;

    analog function real level;
        input v, threshold, width;
        real v, threshold, width;
        level = 0.5 * (1.0 + tanh((v - threshold) / width));
    endfunction

    analog begin
        // Read the logic inputs at half the supply
        logic_width = 0.02 * vdd;
        en = level(V(dco_en), vdd / 2, logic_width);
        band = 16 * level(V(band4), vdd / 2, logic_width) + 8 * level(V(band3), vdd / 2, logic_width)
            + 4 * level(V(band2), vdd / 2, logic_width) + 2 * level(V(band1), vdd / 2, logic_width)
            + level(V(band0), vdd / 2, logic_width);
        fine_code = 512 * level(V(fine9), vdd / 2, logic_width) + 256 * level(V(fine8), vdd / 2, logic_width)
            + 128 * level(V(fine7), vdd / 2, logic_width) + 64 * level(V(fine6), vdd / 2, logic_width)
            + 32 * level(V(fine5), vdd / 2, logic_width) + 16 * level(V(fine4), vdd / 2, logic_width)
            + 8 * level(V(fine3), vdd / 2, logic_width) + 4 * level(V(fine2), vdd / 2, logic_width)
            + 2 * level(V(fine1), vdd / 2, logic_width) + level(V(fine0), vdd / 2, logic_width);
        fine = weight_unary * (8 * level(V(fine9), vdd / 2, logic_width) + 4 * level(V(fine8), vdd / 2, logic_width)
            + 2 * level(V(fine7), vdd / 2, logic_width) + level(V(fine6), vdd / 2, logic_width))
            + weight5 * level(V(fine5), vdd / 2, logic_width) + weight4 * level(V(fine4), vdd / 2, logic_width)
            + weight3 * level(V(fine3), vdd / 2, logic_width) + weight2 * level(V(fine2), vdd / 2, logic_width)
            + weight1 * level(V(fine1), vdd / 2, logic_width) + weight0 * level(V(fine0), vdd / 2, logic_width);
        ratio = 8 * level(V(div_n3), vdd / 2, logic_width) + 4 * level(V(div_n2), vdd / 2, logic_width)
            + 2 * level(V(div_n1), vdd / 2, logic_width) + level(V(div_n0), vdd / 2, logic_width);

        // Map ratio codes outside 6 to 12 as the divider does
        rounded = floor(ratio + 0.5);
        if (rounded < 6)
            ratio = (rounded % 2) ? 7.0 : 6.0;
        else if (rounded > 12)
            ratio = (rounded == 14) ? 12.0 : 11.0;

        // Frequency from the codes, with the drift input in MHz per volt
        fine = fine + dnl_lsb * level(fine_code, dnl_code - 0.5, 0.05);
        fideal = fu * (base + band) + dfi * fine;
        f = max(fideal / (1.0 + td * fideal) + df + 1e6 * V(drift), 1e6);
        fdiv = f / ratio;

        // Integrate only the excess phases, each scaled by 1e-9 so that the
        // node stays near zero. A node that carried the whole phase would
        // reach thousands of volts, where reltol lets it slip by cycles.
        // dph is the clock phase beyond fnom * t, dpsi the divided phase
        // beyond the reference schedule, both in units of 1e9 cycles. Both
        // stop with RUN. The sources are off at the operating point, so the
        // leak puts both nodes at zero there.
        started = ($abstime > 0) ? 1.0 : 0.0;
        phase = fnom * $abstime + 1e9 * V(dph);
        cycle = phase - floor(phase);

        // Delayed copy of DCO_EN: follows a rise within 10 ps, crosses
        // half way tforce after a fall
        I(late) <+ 1e-12 * ddt(V(late)) + 1e-12 * (en * 1e11 + (1.0 - en) * ln(2.0) / tforce) * (V(late) - en);
        kept = level(V(late), 0.5, 0.02);

        // Stop flop, set while DCO_EN is low and reset while it is high
        // It triggers in a window from CK's fall to 0.2 cycles after it and
        // then completes on its own, so a set never stalls half way. The
        // phase advances f trun / ln 2 more once it triggers and CK parks
        // low. A fall of DCO_EN inside the window stops the clock in that low
        // phase, a period earlier than the flop would.
        window = max(level(cycle, 0.5, 0.005) * level(0.7 - cycle, 0.0, 0.005), level(V(stop), 0.3, 0.02));
        I(stop) <+ 1e-12 * ddt(V(stop))
            + 1e-12 * ((1.0 - en) * window * ln(2.0) / trun * (V(stop) - 1.0) + en * 1e11 * V(stop) + 1e3 * V(stop));
        stopped = min(max(V(stop), 0.0), 1.0);
        running = max(en, kept * (1.0 - stopped));
        V(run) <+ vdd * running;

        I(dph) <+ ddt(V(dph)) - started * (running * f - fnom) * 1e-9 + 1e-9 * V(dph);
        I(dpsi) <+ ddt(V(dpsi)) - started * (running * fdiv - 1.0 / tref) * 1e-9 + 1e-9 * V(dpsi);

        // Clock from the phase, low once stopped
        gain = 0.35 / (f * tedge);
        V(ck) <+ running * vdd * 0.5 * (1.0 + tanh(gain * sin(`M_TWO_PI * phase)));

        // DIV, high for the first half of each divided period
        excess = psi0 + tref0 / tref + 1e9 * V(dpsi);
        psi = ($abstime - tref0) / tref + excess;
        gain = 0.35 / (fdiv * tedge);
        // Hold DIV low while stopped, so that a deck's operating point never
        // finds it at mid-rail whatever psi0 is
        V(div) <+ running * vdd * 0.5 * (1.0 + tanh(gain * sin(`M_TWO_PI * psi)));

        // DIV lead on the reference schedule, within half a reference period
        lead_time = tref * (excess + 0.5 - floor(excess + 0.5) - 0.5);
        V(lead) <+ 1e9 * lead_time;

        // Thermometer code, bit k set when the code is above k
        code = (lead_time - zero) / tau;
        V(tdc15) <+ vdd * level(code, 7.5, 0.05);
        V(tdc14) <+ vdd * level(code, 6.5, 0.05);
        V(tdc13) <+ vdd * level(code, 5.5, 0.05);
        V(tdc12) <+ vdd * level(code, 4.5, 0.05);
        V(tdc11) <+ vdd * level(code, 3.5, 0.05);
        V(tdc10) <+ vdd * level(code, 2.5, 0.05);
        V(tdc9) <+ vdd * level(code, 1.5, 0.05);
        V(tdc8) <+ vdd * level(code, 0.5, 0.05);
        V(tdc7) <+ vdd * level(code, -0.5, 0.05);
        V(tdc6) <+ vdd * level(code, -1.5, 0.05);
        V(tdc5) <+ vdd * level(code, -2.5, 0.05);
        V(tdc4) <+ vdd * level(code, -3.5, 0.05);
        V(tdc3) <+ vdd * level(code, -4.5, 0.05);
        V(tdc2) <+ vdd * level(code, -5.5, 0.05);
        V(tdc1) <+ vdd * level(code, -6.5, 0.05);
        V(tdc0) <+ vdd * level(code, -7.5, 0.05);

        // Hold the step under 1 / (steps f) while the clock runs
        // Runs that use only the lead and the TDC bits set steps to 0.
        if (running > 1e-3 && steps > 0)
            $bound_step(1.0 / (steps * f));
    end
endmodule
