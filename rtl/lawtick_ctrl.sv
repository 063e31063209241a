// Lawtick control logic

`timescale 1ps / 1ps

module lawtick_ctrl (
    input  logic        ckref,
    input  logic        rst_n,
    input  logic        div,
    input  logic [15:0] tdc,
    input  logic        bus_write,
    input  logic [2:0]  bus_addr,
    input  logic [31:0] bus_wdata,
    output logic [31:0] bus_rdata,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_rstb,
    output logic        gate_en,
    output logic [3:0]  div_n,
    output logic [4:0]  band,
    output logic [9:0]  fine
);

    // Registers
    logic enable;
    logic manual;
    logic preset;
    logic restart;
    logic [3:0] ratio;
    logic [7:0] hold_cycles;
    logic [15:0] gain;
    logic gain_written;
    logic gain_load;
    logic [15:0] gain_value;
    logic [9:0] kp_g;
    logic [9:0] ki_g;
    logic [7:0] tau_nominal;
    logic loop_written;
    logic [9:0] manual_fine;
    logic [4:0] manual_band;
    logic manual_gate;

    // Sequencer
    logic [3:0] state;
    logic cal_failed;
    logic [1:0] fail_cause;
    logic [7:0] loss_count;
    logic closed;
    logic run;
    logic freeze;
    logic [9:0] preset_fine;
    logic [9:0] open_fine;
    logic lock_active;

    // Band search
    logic band_start;
    logic band_cancel;
    logic band_done;
    logic band_failed;
    logic [4:0] search_band;
    logic [9:0] search_fine;
    logic [9:0] fine_target;
    logic [15:0] kdco_count;
    logic [11:0] div_count;

    // Gain calibration
    logic [10:0] kp;
    logic [11:0] ki;
    logic gains_ready;
    logic estimate_start;
    logic measure_start;
    logic gain_cancel;
    logic gain_done;
    logic gain_failed;
    logic sweep_hold;
    logic signed [7:0] sweep_offset;

    // Filter and lock
    logic [4:0] code;
    logic [9:0] filter_fine;
    logic lock;
    logic lost;

    lawtick_regs regs (
        .ckref,
        .rst_n,
        .bus_write,
        .bus_addr,
        .bus_wdata,
        .bus_rdata,
        .enable,
        .manual,
        .preset,
        .restart,
        .ratio,
        .hold_cycles,
        .gain,
        .gain_written,
        .gain_load,
        .gain_value,
        .kdco_count,
        .kp_g,
        .ki_g,
        .tau_nominal,
        .loop_written,
        .manual_fine,
        .manual_band,
        .manual_gate,
        .state,
        .lock,
        .cal_failed,
        .fail_cause,
        .gate_en,
        .dco_en,
        .bias_en,
        .gains_ready,
        .loss_count,
        .fine,
        .band,
        .code
    );

    lawtick_seq seq (
        .ckref,
        .rst_n,
        .enable,
        .manual,
        .preset,
        .restart,
        .ratio,
        .hold_cycles,
        .manual_fine,
        .manual_band,
        .manual_gate,
        .band_start,
        .band_cancel,
        .band_done,
        .band_failed,
        .search_band,
        .search_fine,
        .fine_target,
        .gains_ready,
        .estimate_start,
        .measure_start,
        .gain_cancel,
        .gain_done,
        .gain_failed,
        .code,
        .lock,
        .lost,
        .lock_active,
        .closed,
        .run,
        .freeze,
        .preset_fine,
        .bias_en,
        .dco_en,
        .div_rstb,
        .gate_en,
        .div_n,
        .band,
        .open_fine,
        .state,
        .cal_failed,
        .fail_cause,
        .loss_count
    );

    lawtick_band band_search (
        .ckref,
        .rst_n,
        .div,
        .start(band_start),
        .cancel(band_cancel),
        .ratio,
        .band(search_band),
        .fine(search_fine),
        .done(band_done),
        .failed(band_failed),
        .fine_target,
        .kdco_count,
        .div_count
    );

    lawtick_gain gain_calibration (
        .ckref,
        .rst_n,
        .gain,
        .gain_changed(gain_written || gain_load || loop_written),
        .kp_g,
        .ki_g,
        .kp,
        .ki,
        .gains_ready,
        .estimate_start,
        .kdco_count,
        .ratio,
        .tau_nominal,
        .gain_load,
        .gain_value,
        .measure_start,
        .cancel(gain_cancel),
        .code,
        .hold(sweep_hold),
        .offset(sweep_offset),
        .done(gain_done),
        .failed(gain_failed)
    );

    lawtick_filter filter (
        .ckref,
        .rst_n,
        .tdc,
        .fine_preset(preset_fine),
        .kp,
        .ki,
        .run,
        .hold(sweep_hold || freeze),
        .offset(sweep_offset),
        .code,
        .fine(filter_fine)
    );

    lawtick_lock lock_detect (
        .ckref,
        .rst_n,
        .active(lock_active),
        .code,
        .fine,
        .div_count,
        .lock,
        .lost
    );

    assign fine = closed ? filter_fine : open_fine;

endmodule
