// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_det #(
    parameter int BATCH        = 16,
    parameter int BATCH_GOOD   = 12,
    parameter int LOCK_BATCHES = 4,
    parameter int LOCK_RUN     = 3,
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

    localparam logic [3:0] PATTERN  = 4'b1100;
    localparam int         RUN_BITS = $clog2(LOCK_RUN + 1);

    logic                   pattern_ok;
    logic                   good;
    logic [3:0]             sample;
    logic [4:0]             good_count;
    logic [4:0]             good_total;
    logic [2:0]             batches;
    logic                   batch_end;
    logic                   batch_ok;
    logic [RUN_BITS-1:0]    run_length;
    logic [RUN_BITS-1:0]    run_next;
    logic                   run_ok;
    logic                   waiting;
    logic [MISS_WINDOW-1:0] history;
    logic [4:0]             misses;
    logic [4:0]             misses_next;

    assign pattern_ok  = (tq == PATTERN);
    assign good        = inwin && pattern_ok;
    assign good_total  = good_count + 5'(good);
    assign batch_end   = (sample == 4'(BATCH - 1));
    assign batch_ok    = good_total >= 5'(BATCH_GOOD);
    assign misses_next = misses + 5'(!good) - 5'(history[MISS_WINDOW-1]);
    assign run_next    = !good ? '0 : (run_ok ? run_length : run_length + 1'b1);
    assign run_ok      = good && run_length >= RUN_BITS'(LOCK_RUN - 1);
    assign waiting     = batches == 3'(LOCK_BATCHES);
    assign pending     = !lock && batches != '0;

    // Lock also needs a run of LOCK_RUN good samples at or after the end of the last good batch,
    // so a batch that ends on misses does not complete it. Six clocks pass from the window read
    // of the last miss to locked (two synchroniser flops, the run of three, the sequencer flop),
    // 19 reference cycles at 640 MHz, in which the loop takes out 95 % of its error even at its
    // weakest gain (K = 0.15). A longer run would keep a window that holds three samples in four
    // from lock.

    // The pattern check acts on one sample, because a line that has left 0011 is off by a
    // sixth of a period or more, far outside anything the loop corrects in a few cycles.
    assign loss = lock && (!pattern_ok || misses_next >= 5'(MISS_LIMIT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            sample     <= '0;
            good_count <= '0;
            batches    <= '0;
            run_length <= '0;
            history    <= '0;
            misses     <= '0;
        end else if (clear || !run || loss) begin
            lock       <= 1'b0;
            sample     <= '0;
            good_count <= '0;
            batches    <= '0;
            run_length <= '0;
            history    <= '0;
            misses     <= '0;
        end else if (!lock) begin
            // count good samples in each batch, good batches in a row and the run
            sample     <= batch_end ? '0 : sample + 4'd1;
            good_count <= batch_end ? '0 : good_total;
            run_length <= run_next;
            if (waiting) begin
                if (run_ok)
                    lock <= 1'b1;
                else if (batch_end && !batch_ok)
                    batches <= '0;
            end else if (batch_end) begin
                if (!batch_ok)
                    batches <= '0;
                else if (batches == 3'(LOCK_BATCHES - 1) && run_ok)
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
