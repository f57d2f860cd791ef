// iriedge control logic
`timescale 1ns / 1ps

module iriedge_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       late,
    input  logic       inwin,
    input  logic [3:0] tq,
    input  logic       refdiv,
    output logic [4:0] band,
    output logic [6:0] trim,
    output logic [5:0] trim_sink,
    output logic [5:0] trim_replica,
    output logic [3:0] pump,
    output logic       cp_en,
    output logic       preset,
    output logic       guard_en,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);

    logic       late_s;
    logic       inwin_s;
    logic [3:0] tq_s;
    logic       refdiv_s;

    logic       enable;
    logic       auto_relock;
    logic       override;
    logic [4:0] override_band;
    logic [2:0] state;
    logic       ref_absent;
    logic       ref_measured;
    logic       ref_out_of_range;
    logic       ref_fault;
    logic       search_start;
    logic       search_step;
    logic       search_step_up;
    logic       search_load;
    logic       search_abort;
    logic       search_done;
    logic       search_found;
    logic       lock_clear;
    logic       lock_run;
    logic       lock;
    logic       loss;
    logic       lock_pending;
    logic       trim_enable;
    logic       trim_load;
    logic [6:0] trim_code;
    logic       trim_busy;
    logic       trim_step;
    logic       trim_restore;
    logic       acquiring;

    // synchronise the PD outputs
    sync2 #(.WIDTH(7)) sync_pd (
        .clk   (clk),
        .rst_n (rst_n),
        .d     ({late, inwin, tq, refdiv}),
        .q     ({late_s, inwin_s, tq_s, refdiv_s})
    );

    regs registers (
        .clk           (clk),
        .rst_n         (rst_n),
        .reg_addr      (reg_addr),
        .reg_wdata     (reg_wdata),
        .reg_we        (reg_we),
        .reg_rdata     (reg_rdata),
        .band          (band),
        .locked        (locked),
        .lol           (lol),
        .cal_fail      (cal_fail),
        .ref_fault     (ref_fault),
        .state         (state),
        .trim          (trim),
        .pump          (pump),
        .enable        (enable),
        .auto_relock   (auto_relock),
        .override      (override),
        .override_band (override_band),
        .trim_enable   (trim_enable),
        .trim_load     (trim_load),
        .trim_code     (trim_code)
    );

    ref_mon monitor (
        .clk          (clk),
        .rst_n        (rst_n),
        .refdiv       (refdiv_s),
        .absent       (ref_absent),
        .measured     (ref_measured),
        .out_of_range (ref_out_of_range)
    );

    assign ref_fault = ref_absent || ref_out_of_range;

    seq sequencer (
        .clk            (clk),
        .rst_n          (rst_n),
        .enable         (enable),
        .auto_relock    (auto_relock),
        .override       (override),
        .ref_fault      (ref_fault),
        .ref_measured   (ref_measured),
        .late           (late_s),
        .search_done    (search_done),
        .search_found   (search_found),
        .lock           (lock),
        .loss           (loss),
        .lock_pending   (lock_pending),
        .trim_busy      (trim_busy),
        .trim_step      (trim_step),
        .search_start   (search_start),
        .search_step    (search_step),
        .search_step_up (search_step_up),
        .search_load    (search_load),
        .search_abort   (search_abort),
        .lock_clear     (lock_clear),
        .lock_run       (lock_run),
        .trim_restore   (trim_restore),
        .state          (state),
        .cp_en          (cp_en),
        .preset         (preset),
        .guard_en       (guard_en),
        .locked         (locked),
        .lol            (lol),
        .cal_fail       (cal_fail)
    );

    band_search search (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (search_start),
        .step      (search_step),
        .step_up   (search_step_up),
        .load      (search_load),
        .load_band (override_band),
        .abort     (search_abort),
        .late      (late_s),
        .tq        (tq_s),
        .band      (band),
        .done      (search_done),
        .found     (search_found)
    );

    pump_code pump_table (
        .clk   (clk),
        .rst_n (rst_n),
        .band  (band),
        .code  (pump)
    );

    lock_det detector (
        .clk     (clk),
        .rst_n   (rst_n),
        .clear   (lock_clear),
        .run     (lock_run),
        .inwin   (inwin_s),
        .tq      (tq_s),
        .lock    (lock),
        .loss    (loss),
        .pending (lock_pending)
    );

    // sequencer state 3 is ACQUIRE
    assign acquiring = (state == 3'd3);

    trim_ctl trimmer (
        .clk          (clk),
        .rst_n        (rst_n),
        .enable       (trim_enable),
        .acquire      (acquiring),
        .locked       (locked),
        .late         (late_s),
        .inwin        (inwin_s),
        .tq           (tq_s),
        .load         (trim_load),
        .load_code    (trim_code),
        .restore      (trim_restore),
        .trim         (trim),
        .acquire_busy (trim_busy),
        .acquire_step (trim_step)
    );

    // Codes above 64 switch legs onto the sink, codes below it onto the replica sink, whose
    // extra current the servo copies into the source. Code 0 switches what code 1 does,
    // because the replica's legs reach 63.
    assign trim_sink    = trim[6] ? trim[5:0] : 6'd0;
    assign trim_replica = trim[6] ? 6'd0 : (trim == 7'd0 ? 6'd63 : 6'(7'd64 - trim));

endmodule
