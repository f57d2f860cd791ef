// Lock and loss-of-lock detector
`timescale 1ns / 1ps

module lock_det #(
    parameter int LOCK_COUNT   = 64,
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
    output logic       loss
);

    localparam logic [3:0] PATTERN = 4'b1100;

    logic                   pattern_ok;
    logic                   good;
    logic [6:0]             run_length;
    logic [MISS_WINDOW-1:0] history;
    logic [4:0]             misses;
    logic [4:0]             misses_next;

    assign pattern_ok  = (tq == PATTERN);
    assign good        = inwin && pattern_ok;
    assign misses_next = misses + 5'(!good) - 5'(history[MISS_WINDOW-1]);

    // The pattern check acts on one sample, because a line that has left 0011 is off by a
    // sixth of a period or more, far outside anything the loop corrects in a few cycles.
    assign loss = lock && (!pattern_ok || misses_next >= 5'(MISS_LIMIT));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lock       <= 1'b0;
            run_length <= '0;
            history    <= '0;
            misses     <= '0;
        end else if (clear || !run || loss) begin
            lock       <= 1'b0;
            run_length <= '0;
            history    <= '0;
            misses     <= '0;
        end else if (!lock) begin
            // count in-window samples in a row
            if (!good)
                run_length <= '0;
            else if (run_length == 7'(LOCK_COUNT - 1))
                lock <= 1'b1;
            else
                run_length <= run_length + 7'd1;
        end else begin
            // slide the miss window
            history <= {history[MISS_WINDOW-2:0], !good};
            misses  <= misses_next;
        end
    end

endmodule
