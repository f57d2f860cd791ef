// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_det #(
    parameter int BATCH        = 16,
    parameter int BATCH_GOOD   = 12,
    parameter int LOCK_BATCHES = 4,
    parameter int MISS_WINDOW  = 16,
    parameter int MISS_LIMIT   = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       run,
    input  logic       inwin,
    input  logic [3:0] tq,
    output logic       lock,
    output logic       loss,
    output logic       pending
);

    localparam logic [3:0] PATTERN = 4'b1100;

    logic                   pattern_ok;
    logic                   good;
    logic [3:0]             sample;
    logic [4:0]             good_count;
    logic [4:0]             good_total;
    logic [2:0]             batches;
    logic                   batch_end;
    logic                   batch_ok;
    logic [MISS_WINDOW-1:0] history;
    logic [4:0]             misses;
    logic [4:0]             misses_next;

    assign pattern_ok  = (tq == PATTERN);
    assign good        = inwin && pattern_ok;
    assign good_total  = good_count + 5'(good);
    assign batch_end   = (sample == 4'(BATCH - 1));
    assign batch_ok    = good_total >= 5'(BATCH_GOOD);
    assign misses_next = misses + 5'(!good) - 5'(history[MISS_WINDOW-1]);
    assign pending     = !lock && batches != '0;

    // The pattern check acts on one sample, because a line that has left 0011 is off by a
    // sixth of a period or more, far outside anything the loop corrects in a few cycles.
    assign loss = lock && (!pattern_ok || misses_next >= 5'(MISS_LIMIT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            sample     <= '0;
            good_count <= '0;
            batches    <= '0;
            history    <= '0;
            misses     <= '0;
        end else if (clear || !run || loss) begin
            lock       <= 1'b0;
            sample     <= '0;
            good_count <= '0;
            batches    <= '0;
            history    <= '0;
            misses     <= '0;
        end else if (!lock) begin
            // count good samples in each batch, and good batches in a row
            sample <= batch_end ? '0 : sample + 4'd1;
            if (!batch_end) begin
                good_count <= good_total;
            end else begin
                good_count <= '0;
                if (!batch_ok)
                    batches <= '0;
                else if (batches == 3'(LOCK_BATCHES - 1))
                    lock <= 1'b1;
                else
                    batches <= batches + 3'd1;
            end
        end else begin
            // slide the miss window
            history <= {history[MISS_WINDOW-2:0], !good};
            misses  <= misses_next;
        end
    end

endmodule
