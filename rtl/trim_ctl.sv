// Sink-current trim
`timescale 1ns / 1ps

module trim_ctl #(
    parameter int         SETTLE_CYCLES = 64,
    parameter int         BATCH         = 64,
    parameter int         MAJORITY      = 48,
    parameter int         MISS_LIMIT    = 8,
    parameter int         RETRY_WAITS   = 8,
    parameter logic [3:0] RESET_CODE    = 4'd8,
    parameter int         TRAVEL        = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       acquire,
    input  logic       locked,
    input  logic       late,
    input  logic       inwin,
    input  logic [3:0] tq,
    input  logic       load,
    input  logic [3:0] load_code,
    output logic [3:0] trim,
    output logic       acquire_busy,
    output logic       acquire_step
);

    localparam logic [3:0] PATTERN = 4'b1100;
    localparam int         HALF    = BATCH / 2;

    logic       locked_before;
    logic       acquire_before;
    logic       sampling;
    logic [6:0] count;
    logic [6:0] late_count;
    logic [6:0] late_total;
    logic [3:0] misses;
    logic [3:0] miss_total;
    logic [3:0] holdoff;
    logic [6:0] step_count;
    logic       stepped;
    logic       stepped_down;
    logic       on_trial;
    logic       frozen;
    logic       spent;
    logic       tracking;
    logic       acquiring;
    logic       pattern_ok;
    logic       wait_end;
    logic       batch_end;
    logic       miss_limit;
    logic       want_down;
    logic       want_up;
    logic       reversal;
    logic       keep_last;
    logic       room_down;
    logic       room_up;
    logic [6:0] spread_now;
    logic [6:0] spread_before;

    assign tracking   = locked && locked_before && enable;
    assign acquiring  = acquire && acquire_before && enable;
    assign pattern_ok = (tq == PATTERN);
    assign wait_end   = !sampling && (count == 7'(SETTLE_CYCLES - 1));
    assign batch_end  = sampling && (count == 7'(BATCH - 1));
    assign late_total = late_count + 7'(late);
    assign miss_total = misses + 4'(!inwin);
    assign miss_limit = miss_total >= 4'(MISS_LIMIT);
    assign want_down  = late_total >= 7'(MAJORITY);
    assign want_up    = late_total <= 7'(BATCH - MAJORITY);
    assign reversal   = stepped && (want_down != stepped_down);

    // distance of each batch from an even split
    assign spread_now    = late_total >= 7'(HALF) ? late_total - 7'(HALF) : 7'(HALF) - late_total;
    assign spread_before = step_count >= 7'(HALF) ? step_count - 7'(HALF) : 7'(HALF) - step_count;
    assign keep_last     = spread_now < spread_before;

    // Steps stay within TRAVEL codes of the reset code, about 6.7 ps at tt and 8.8 ps at
    // ss_hot, so a sampler that is offset by a whole window cannot walk the error out of it.
    // A written code outside the travel can only step back toward it.
    assign room_down  = trim > RESET_CODE - 4'(TRAVEL);
    assign room_up    = trim < RESET_CODE + 4'(TRAVEL);

    // The sequencer holds its ACQUIRE timeouts while a trial runs on an unbroken 0011 pattern
    assign acquire_busy = acquire && enable && !spent && pattern_ok;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim           <= RESET_CODE;
            locked_before  <= 1'b0;
            acquire_before <= 1'b0;
            sampling       <= 1'b0;
            count          <= '0;
            late_count     <= '0;
            misses         <= '0;
            holdoff        <= '0;
            step_count     <= '0;
            stepped        <= 1'b0;
            stepped_down   <= 1'b0;
            on_trial       <= 1'b0;
            frozen         <= 1'b0;
            spent          <= 1'b0;
            acquire_step   <= 1'b0;
        end else begin
            locked_before  <= locked;
            acquire_before <= acquire;
            acquire_step   <= 1'b0;

            if (!acquire)
                spent <= 1'b0;

            if (load) begin
                // a written code starts afresh
                trim       <= load_code;
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                on_trial   <= 1'b0;
                stepped    <= 1'b0;
                frozen     <= 1'b0;
                holdoff    <= '0;
            end else if (!tracking && !acquiring) begin
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                on_trial   <= 1'b0;

                // every entry to TRACK or ACQUIRE starts a fresh search for the code
                stepped    <= 1'b0;
                frozen     <= 1'b0;
                holdoff    <= '0;
            end else if ((tracking && frozen) || (acquiring && spent)) begin
                sampling <= 1'b0;
                count    <= '0;
            end else if (!pattern_ok) begin
                // restart the trial off the 0011 pattern
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
            end else if (tracking && miss_limit) begin
                // Eight misses in the wait or the batch discard the trial, as the lock detector
                // counts a loss. After a step they undo it, and the trim holds for RETRY_WAITS
                // waits before it tries again.
                if (on_trial) begin
                    trim    <= stepped_down ? trim + 4'd1 : trim - 4'd1;
                    stepped <= 1'b0;
                    holdoff <= 4'(RETRY_WAITS);
                end
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                on_trial   <= 1'b0;
            end else if (wait_end) begin
                // end of the wait, or of one wait of the hold-off
                count  <= '0;
                misses <= '0;
                if (holdoff != '0)
                    holdoff <= holdoff - 4'd1;
                else
                    sampling <= 1'b1;
            end else if (!batch_end) begin
                // count late and misses over the wait or the batch
                late_count <= sampling ? late_total : '0;
                misses     <= miss_limit ? 4'(MISS_LIMIT) : miss_total;
                count      <= count + 7'd1;
            end else begin
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                on_trial   <= 1'b0;

                if (acquiring) begin
                    // In ACQUIRE a step needs a batch on 0011 with at least one miss, because
                    // the lock detector declares lock only on 64 samples in a row in the window
                    if (miss_total != '0 && want_down && room_down) begin
                        trim         <= trim - 4'd1;
                        acquire_step <= 1'b1;
                    end else if (miss_total != '0 && want_up && room_up) begin
                        trim         <= trim + 4'd1;
                        acquire_step <= 1'b1;
                    end else begin
                        spent <= 1'b1;
                    end
                end else if (want_down || want_up) begin
                    // A reversal keeps whichever of the last two codes read nearer an even
                    // split, and the code stays there. A tie steps back.
                    if (reversal) begin
                        if (!keep_last)
                            trim <= stepped_down ? trim + 4'd1 : trim - 4'd1;
                        frozen <= 1'b1;
                    end else if (want_down && room_down) begin
                        trim         <= trim - 4'd1;
                        stepped      <= 1'b1;
                        stepped_down <= 1'b1;
                        on_trial     <= 1'b1;
                        step_count   <= late_total;
                    end else if (want_up && room_up) begin
                        trim         <= trim + 4'd1;
                        stepped      <= 1'b1;
                        stepped_down <= 1'b0;
                        on_trial     <= 1'b1;
                        step_count   <= late_total;
                    end
                end
            end
        end
    end

endmodule
