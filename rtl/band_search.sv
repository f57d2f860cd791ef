// Band search
`timescale 1ns / 1ps

module band_search #(
    parameter int         WAIT_CYCLES   = 8,
    parameter int         SAMPLE_COUNT  = 16,
    parameter logic [4:0] RESET_BAND    = 5'd16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       step,
    input  logic       step_up,
    input  logic       load,
    input  logic [4:0] load_band,
    input  logic       abort,
    input  logic       late,
    input  logic [3:0] tq,
    output logic [4:0] band,
    output logic       done,
    output logic       found
);

    localparam logic [3:0] PATTERN = 4'b1100;
    localparam logic [1:0] IDLE    = 2'd0;
    localparam logic [1:0] SETTLE  = 2'd1;
    localparam logic [1:0] SAMPLE  = 2'd2;

    logic [1:0] phase;
    logic       full;
    logic [4:0] trial_bit;
    logic [4:0] count;
    logic [4:0] long_votes;
    logic [4:0] pattern_votes;
    logic       kept_any;
    logic       kept_found;
    logic       long_sample;
    logic       long_line;
    logic       pattern_ok;
    logic [4:0] kept_band;

    // A pattern of 0001 or 0000 means a short line and any other pattern but 0011 a long one,
    // harmonic lock included. Only within 0011 is late trusted.
    always_comb begin
        if (tq == PATTERN)
            long_sample = late;
        else if (tq == 4'b1000 || tq == 4'b0000)
            long_sample = 1'b0;
        else
            long_sample = 1'b1;
    end

    // A tie of votes counts as short, so the search keeps the band and moves on upward.
    assign long_line  = (long_votes + 5'(long_sample)) > 5'(SAMPLE_COUNT / 2);
    assign pattern_ok = (pattern_votes + 5'(tq == PATTERN)) > 5'(SAMPLE_COUNT / 2);
    assign kept_band  = long_line ? (band & ~trial_bit) : band;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            full          <= 1'b0;
            band          <= RESET_BAND;
            trial_bit     <= '0;
            count         <= '0;
            long_votes    <= '0;
            pattern_votes <= '0;
            kept_any      <= 1'b0;
            kept_found    <= 1'b0;
            done          <= 1'b0;
            found         <= 1'b0;
        end else begin
            done <= 1'b0;

            if (abort) begin
                phase <= IDLE;
            end else if (phase == IDLE) begin
                count         <= '0;
                long_votes    <= '0;
                pattern_votes <= '0;
                if (load) begin
                    // override band, no search
                    band  <= load_band;
                    done  <= 1'b1;
                    found <= 1'b1;
                end else if (start) begin
                    // first trial at the middle band
                    band       <= 5'b10000;
                    trial_bit  <= 5'b10000;
                    full       <= 1'b1;
                    kept_any   <= 1'b0;
                    kept_found <= 1'b0;
                    found      <= 1'b0;
                    phase      <= SETTLE;
                end else if (step) begin
                    // one band toward T, if there is one
                    full  <= 1'b0;
                    found <= 1'b0;
                    if (step_up && band != 5'd31) begin
                        band  <= band + 5'd1;
                        phase <= SETTLE;
                    end else if (!step_up && band != 5'd0) begin
                        band  <= band - 5'd1;
                        phase <= SETTLE;
                    end else begin
                        done <= 1'b1;
                    end
                end
            end else if (phase == SETTLE) begin
                // wait for the line and the synchronisers
                if (count == 5'(WAIT_CYCLES - 1)) begin
                    count <= '0;
                    phase <= SAMPLE;
                end else begin
                    count <= count + 5'd1;
                end
            end else begin
                // vote over the samples
                long_votes    <= long_votes + 5'(long_sample);
                pattern_votes <= pattern_votes + 5'(tq == PATTERN);
                if (count != 5'(SAMPLE_COUNT - 1)) begin
                    count <= count + 5'd1;
                end else begin
                    count         <= '0;
                    long_votes    <= '0;
                    pattern_votes <= '0;
                    if (!full) begin
                        done  <= 1'b1;
                        found <= pattern_ok;
                        phase <= IDLE;
                    end else if (trial_bit != 5'b00001) begin
                        // keep or drop this bit, try the next
                        band       <= kept_band | (trial_bit >> 1);
                        trial_bit  <= trial_bit >> 1;
                        kept_any   <= kept_any || !long_line;
                        kept_found <= long_line ? kept_found : pattern_ok;
                        phase      <= SETTLE;
                    end else if (kept_any || !long_line) begin
                        // the final band is the last one kept, measured already
                        band  <= kept_band;
                        done  <= 1'b1;
                        found <= long_line ? kept_found : pattern_ok;
                        phase <= IDLE;
                    end else begin
                        // every trial read long: measure band 0 itself
                        band  <= 5'd0;
                        full  <= 1'b0;
                        phase <= SETTLE;
                    end
                end
            end
        end
    end

endmodule
