// Sink-current trim
`timescale 1ns / 1ps

module trim_ctl #(
    parameter int         SETTLE_CYCLES = 64,
    parameter int         BATCH         = 64,
    parameter int         MAJORITY      = 48,
    parameter int         BATCH_MISSES  = 16,
    parameter int         UNDO_MISSES   = 4,
    parameter logic [6:0] RESET_CODE    = 7'd64,
    parameter int         COARSE        = 4,
    parameter int         TRAVEL        = 5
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
    input  logic [6:0] load_code,
    input  logic       restore,
    output logic [6:0] trim,
    output logic       acquire_busy,
    output logic       acquire_step
);

    localparam logic [3:0] PATTERN = 4'b1100;
    localparam int         HALF    = BATCH / 2;

    logic [6:0]  start_code;
    logic [3:0]  steps_left;
    logic        fine;
    logic [6:0]  size;
    logic        locked_before;
    logic        acquire_before;
    logic        sampling;
    logic [6:0]  count;
    logic [6:0]  late_count;
    logic [6:0]  late_total;
    logic [6:0]  misses;
    logic [6:0]  miss_total;
    logic        seen;
    logic [15:0] history;
    logic [4:0]  recent;
    logic [4:0]  recent_next;
    logic [6:0]  step_count;
    logic        stepped;
    logic        stepped_down;
    logic        on_trial;
    logic        done;
    logic        tracking;
    logic        acquiring;
    logic        pattern_ok;
    logic        wait_end;
    logic        batch_end;
    logic        batch_used;
    logic        undo;
    logic        want_down;
    logic        want_up;
    logic        reversal;
    logic        keep_last;
    logic [6:0]  spread_now;
    logic [6:0]  spread_before;

    assign tracking    = locked && locked_before && enable;
    assign acquiring   = acquire && acquire_before && enable;
    assign pattern_ok  = (tq == PATTERN);
    assign wait_end    = !sampling && (count == 7'(SETTLE_CYCLES - 1));
    assign batch_end   = sampling && (count == 7'(BATCH - 1));
    assign late_total  = late_count + 7'(late);
    assign miss_total  = misses + 7'(!inwin);
    assign want_down   = late_total >= 7'(MAJORITY);
    assign want_up     = late_total <= 7'(BATCH - MAJORITY);
    assign reversal    = stepped && (want_down != stepped_down);
    assign size        = fine ? 7'd1 : 7'(COARSE);
    assign recent_next = recent + 5'(!inwin) - 5'(history[15]);

    // A batch counts only if the window was seen in it. In TRACK it must also hold the window
    // in more than three samples of four, as the lock detector asks. In ACQUIRE it must have
    // missed it.
    assign batch_used  = (seen || inwin) &&
                         (acquiring ? miss_total != '0 : miss_total < 7'(BATCH_MISSES));

    // A step in TRACK is undone on a few misses in the last 16 samples, well before the lock
    // detector's 8, so a step that leaves the window costs no loss of lock.
    assign undo        = tracking && on_trial && recent_next >= 5'(UNDO_MISSES);

    // distance of each batch from an even split
    assign spread_now    = late_total >= 7'(HALF) ? late_total - 7'(HALF) : 7'(HALF) - late_total;
    assign spread_before = step_count >= 7'(HALF) ? step_count - 7'(HALF) : 7'(HALF) - step_count;
    assign keep_last     = spread_now < spread_before;

    // hold the ACQUIRE timeout while a batch that saw the window can still step
    assign acquire_busy  = acquiring && sampling && seen && !done && pattern_ok;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim           <= RESET_CODE;
            start_code     <= RESET_CODE;
            steps_left     <= 4'(TRAVEL);
            fine           <= 1'b0;
            locked_before  <= 1'b0;
            acquire_before <= 1'b0;
            sampling       <= 1'b0;
            count          <= '0;
            late_count     <= '0;
            misses         <= '0;
            seen           <= 1'b0;
            history        <= '0;
            recent         <= '0;
            step_count     <= '0;
            stepped        <= 1'b0;
            stepped_down   <= 1'b0;
            on_trial       <= 1'b0;
            done           <= 1'b0;
            acquire_step   <= 1'b0;
        end else begin
            locked_before  <= locked;
            acquire_before <= acquire;
            acquire_step   <= 1'b0;

            // count misses over the last 16 samples, afresh after each step
            if (!tracking || !on_trial) begin
                history <= '0;
                recent  <= '0;
            end else begin
                history <= {history[14:0], !inwin};
                recent  <= recent_next;
            end

            if (load || restore) begin
                // a written code becomes the start code, and either starts the travel afresh
                trim         <= load ? load_code : start_code;
                start_code   <= load ? load_code : start_code;
                steps_left   <= 4'(TRAVEL);
                fine         <= 1'b0;
                stepped      <= 1'b0;
                done         <= 1'b0;
                on_trial     <= 1'b0;
                sampling     <= 1'b0;
                count        <= '0;
                late_count   <= '0;
                misses       <= '0;
                seen         <= 1'b0;
            end else if (!tracking && !acquiring) begin
                // The code, the travel left and the reversal are kept across a relock, so a
                // code once undone is never tried again before a restore.
                on_trial   <= 1'b0;
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                seen       <= 1'b0;
            end else if (done) begin
                sampling <= 1'b0;
                count    <= '0;
            end else if (undo) begin
                trim     <= stepped_down ? trim + size : trim - size;
                done     <= 1'b1;
                on_trial <= 1'b0;
            end else if (!pattern_ok) begin
                // restart the trial off the 0011 pattern
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                seen       <= 1'b0;
            end else if (wait_end) begin
                count    <= '0;
                sampling <= 1'b1;
            end else if (!batch_end) begin
                // count late, misses and the window over the batch
                count      <= count + 7'd1;
                late_count <= sampling ? late_total : '0;
                misses     <= sampling ? miss_total : '0;
                seen       <= sampling && (seen || inwin);
            end else begin
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                misses     <= '0;
                seen       <= 1'b0;
                on_trial   <= 1'b0;

                if (batch_used && (want_down || want_up)) begin
                    // The first reversal turns back by single codes. The second keeps
                    // whichever of the last two codes read nearer an even split, and ends
                    // the trim. A tie steps back.
                    if (reversal && fine) begin
                        if (!keep_last)
                            trim <= stepped_down ? trim + 7'd1 : trim - 7'd1;
                        done <= 1'b1;
                    end else if (reversal) begin
                        trim         <= want_down ? trim - 7'd1 : trim + 7'd1;
                        fine         <= 1'b1;
                        steps_left   <= 4'(COARSE - 1);
                        stepped_down <= want_down;
                        step_count   <= late_total;
                        on_trial     <= 1'b1;
                        acquire_step <= acquiring;
                    end else if (steps_left == '0
                                 || (want_down ? trim < size : trim > 7'd127 - size)) begin
                        done <= 1'b1;
                    end else begin
                        trim         <= want_down ? trim - size : trim + size;
                        steps_left   <= steps_left - 4'd1;
                        stepped      <= 1'b1;
                        stepped_down <= want_down;
                        step_count   <= late_total;
                        on_trial     <= 1'b1;
                        acquire_step <= acquiring;
                    end
                end
            end
        end
    end

endmodule
