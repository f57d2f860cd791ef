// Sink-current trim
`timescale 1ns / 1ps

module trim_ctl #(
    parameter int         SETTLE_CYCLES = 64,
    parameter int         BATCH         = 64,
    parameter int         MAJORITY      = 48,
    parameter logic [3:0] RESET_CODE    = 4'd8,
    parameter int         TRAVEL        = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       locked,
    input  logic       late,
    input  logic       inwin,
    input  logic       load,
    input  logic [3:0] load_code,
    output logic [3:0] trim
);

    logic       locked_before;
    logic       sampling;
    logic [6:0] count;
    logic [6:0] late_count;
    logic [6:0] late_total;
    logic       stepped;
    logic       stepped_down;
    logic       on_trial;
    logic       frozen;
    logic       batch_end;
    logic       want_down;
    logic       want_up;
    logic       reversal;
    logic       room_down;
    logic       room_up;

    assign batch_end  = sampling && (count == 7'(BATCH - 1));
    assign late_total = late_count + 7'(late);
    assign want_down  = late_total >= 7'(MAJORITY);
    assign want_up    = late_total <= 7'(BATCH - MAJORITY);
    assign reversal   = stepped && (want_down != stepped_down);

    // Steps stay within TRAVEL codes of the reset code, about 6.7 ps at tt and 8.8 ps at
    // ss_hot, so a sampler that is offset by a whole window cannot walk the error out of it.
    assign room_down  = trim > RESET_CODE - 4'(TRAVEL);
    assign room_up    = trim < RESET_CODE + 4'(TRAVEL);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim          <= RESET_CODE;
            locked_before <= 1'b0;
            sampling      <= 1'b0;
            count         <= '0;
            late_count    <= '0;
            stepped       <= 1'b0;
            stepped_down  <= 1'b0;
            on_trial      <= 1'b0;
            frozen        <= 1'b0;
        end else begin
            locked_before <= locked;

            if (load) begin
                // a written code starts a new wait
                trim       <= load_code;
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                on_trial   <= 1'b0;
            end else if (!locked || !locked_before || !enable) begin
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                on_trial   <= 1'b0;

                // every entry to TRACK starts a fresh search for the code
                if (locked && !locked_before) begin
                    stepped <= 1'b0;
                    frozen  <= 1'b0;
                end
            end else if (frozen) begin
                sampling <= 1'b0;
                count    <= '0;
            end else if (!inwin) begin
                // A window miss right after a step undoes that step and freezes the code,
                // because the loop must settle back before the lock detector counts 8 misses.
                if (on_trial) begin
                    trim   <= stepped_down ? trim + 4'd1 : trim - 4'd1;
                    frozen <= 1'b1;
                end
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                on_trial   <= 1'b0;
            end else if (!sampling) begin
                // wait for the loop to settle
                if (count == 7'(SETTLE_CYCLES - 1)) begin
                    sampling <= 1'b1;
                    count    <= '0;
                end else begin
                    count <= count + 7'd1;
                end
            end else if (!batch_end) begin
                // count late over the batch
                late_count <= late_total;
                count      <= count + 7'd1;
            end else begin
                // judge the batch, with a dead band between the two majorities
                sampling   <= 1'b0;
                count      <= '0;
                late_count <= '0;
                on_trial   <= 1'b0;

                // The step of a reversal goes back to a code already tried in the window, so it
                // needs no trial, and the code stays there.
                if (want_down || want_up) begin
                    if (reversal) begin
                        trim   <= stepped_down ? trim + 4'd1 : trim - 4'd1;
                        frozen <= 1'b1;
                    end else if (want_down && room_down) begin
                        trim         <= trim - 4'd1;
                        stepped      <= 1'b1;
                        stepped_down <= 1'b1;
                        on_trial     <= 1'b1;
                    end else if (want_up && room_up) begin
                        trim         <= trim + 4'd1;
                        stepped      <= 1'b1;
                        stepped_down <= 1'b0;
                        on_trial     <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
