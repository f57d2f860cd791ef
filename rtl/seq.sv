// Start-up sequencer
`timescale 1ns / 1ps

module seq #(
    parameter int SETTLE_CYCLES  = 32,
    parameter int ACQUIRE_LIMIT  = 96,
    parameter int VOTE_CYCLES    = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       auto_relock,
    input  logic       override,
    input  logic       ref_fault,
    input  logic       ref_measured,
    input  logic       late,
    input  logic       search_done,
    input  logic       search_found,
    input  logic       lock,
    input  logic       loss,
    input  logic       lock_pending,
    input  logic       trim_busy,
    input  logic       trim_step,
    output logic       search_start,
    output logic       search_step,
    output logic       search_step_up,
    output logic       search_load,
    output logic       search_abort,
    output logic       lock_clear,
    output logic       lock_run,
    output logic       trim_restore,
    output logic [2:0] state,
    output logic       cp_en,
    output logic       preset,
    output logic       guard_en,
    output logic       locked,
    output logic       lol,
    output logic       cal_fail
);

    localparam logic [2:0] RESET   = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] SEARCH  = 3'd2;
    localparam logic [2:0] ACQUIRE = 3'd3;
    localparam logic [2:0] TRACK   = 3'd4;
    localparam logic [2:0] LOL     = 3'd5;
    localparam logic [2:0] FAIL    = 3'd6;

    logic [2:0] next;
    logic [8:0] timer;
    logic       settled;
    logic       retried;
    logic       timeout;
    logic       fail_ref;
    logic [4:0] late_votes;
    logic [3:0] vote_count;
    logic       late_major;
    logic       hold_loop;
    logic       search_over;
    logic       search_ended;

    assign settled      = (timer == 9'(SETTLE_CYCLES - 1));
    // The timeout waits while good batches are being counted toward lock, and while a trim
    // batch that has seen the window runs, so a slow loop is not retried on the brink of lock.
    // Either wait ends at the first failed batch.
    assign timeout      = !lock_pending && !trim_busy && !trim_step &&
                          timer >= 9'(ACQUIRE_LIMIT - 1);
    assign hold_loop    = !ref_fault && !auto_relock;
    assign search_ended = search_done || search_over;

    // next state
    always_comb begin
        next = state;
        case (state)
            RESET:   if (enable) next = SETTLE;
            SETTLE:  if (settled) next = ref_fault ? FAIL : SEARCH;
            SEARCH:  if (ref_fault) next = FAIL;
                     else if (search_ended && ref_measured) next = search_found ? ACQUIRE : FAIL;
            ACQUIRE: if (ref_fault) next = FAIL;
                     else if (lock && !loss) next = TRACK;
                     else if (timeout) next = (retried || override) ? FAIL : SEARCH;
            TRACK:   if (!lock || loss || ref_fault) next = LOL;
            LOL:     if (!ref_fault && auto_relock) next = SETTLE;
                     else if (lock && !loss) next = TRACK;
            FAIL:    if (fail_ref && !ref_fault && auto_relock) next = SETTLE;
            default: next = RESET;
        endcase
        if (!enable)
            next = RESET;
    end

    // band search and lock detector commands
    assign search_start   = (state == SETTLE) && (next == SEARCH) && !override;
    assign search_load    = (state == SETTLE) && (next == SEARCH) && override;
    assign search_step    = (state == ACQUIRE) && (next == SEARCH);
    assign search_step_up = !late_major;
    assign search_abort   = (state == SEARCH) && (next != SEARCH);
    assign lock_clear     = (next != state) && (next == ACQUIRE || next == LOL);
    assign lock_run       = (state == ACQUIRE) || (state == TRACK) ||
                            (state == LOL && hold_loop);
    assign trim_restore   = search_step || (next == FAIL && state != FAIL);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= RESET;
            timer       <= '0;
            retried     <= 1'b0;
            fail_ref    <= 1'b0;
            search_over <= 1'b0;
            late_votes  <= '0;
            vote_count  <= '0;
            late_major  <= 1'b0;
            cp_en       <= 1'b0;
            preset      <= 1'b1;
            guard_en    <= 1'b0;
            locked      <= 1'b0;
            lol         <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            state <= next;

            // time each state, and ACQUIRE again after each trim step
            if (next != state || trim_step)
                timer <= '0;
            else if (timer != '1)
                timer <= timer + 9'd1;

            // one retry for each calibration
            if (next == SETTLE || next == RESET)
                retried <= 1'b0;
            else if (search_step)
                retried <= 1'b1;

            // majority of late over each block of cycles
            if (state != ACQUIRE) begin
                late_votes <= '0;
                vote_count <= '0;
            end else if (vote_count == 4'(VOTE_CYCLES - 1)) begin
                late_major <= (late_votes + 5'(late)) > 5'(VOTE_CYCLES / 2);
                late_votes <= '0;
                vote_count <= '0;
            end else begin
                late_votes <= late_votes + 5'(late);
                vote_count <= vote_count + 4'd1;
            end

            // The search can end before the first range measurement, with the override band
            // for one, so its end is kept until the measurement is in.
            if (state != SEARCH)
                search_over <= 1'b0;
            else if (search_done)
                search_over <= 1'b1;

            if (next == FAIL && state != FAIL)
                fail_ref <= ref_fault;

            // outputs from the next state
            preset   <= (next == RESET) || (next == SETTLE) || (next == SEARCH) ||
                        (next == FAIL);
            cp_en    <= (next == ACQUIRE) || (next == TRACK) || (next == LOL && hold_loop);
            guard_en <= (next == ACQUIRE) || (next == TRACK) || (next == LOL && hold_loop);
            locked   <= (next == TRACK);
            cal_fail <= (next == FAIL);
            if (next == TRACK || next == RESET)
                lol <= 1'b0;
            else if (state == TRACK && next == LOL)
                lol <= 1'b1;
        end
    end

endmodule
