// Reference monitor
`timescale 1ns / 1ps

module ref_mon #(
    parameter int TIMEOUT = 16,
    // Four refdiv periods last 32 cycles at 800 MHz and 40 at 640 MHz. One count either way
    // (3 %) covers the count's quantisation and the synchroniser, and leaves 900 MHz (28.4)
    // and 560 MHz (45.7) two counts outside.
    parameter int PERIODS    = 4,
    parameter int MIN_CYCLES = 31,
    parameter int MAX_CYCLES = 41
) (
    input  logic clk,
    input  logic rst_n,
    input  logic refdiv,
    output logic absent,
    output logic measured,
    output logic out_of_range
);

    logic       previous;
    logic [4:0] idle;
    logic       rise;
    logic       armed;
    logic       counting;
    logic [1:0] periods;
    logic [5:0] cycles;
    logic       window_long;
    logic       window_end;
    logic       window_ok;
    logic       last_ok;

    assign rise = refdiv && !previous;

    // count cycles since the last toggle
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            previous <= 1'b0;
            idle     <= '0;
        end else begin
            previous <= refdiv;
            if (refdiv != previous)
                idle <= '0;
            else if (idle != 5'(TIMEOUT))
                idle <= idle + 5'd1;
        end
    end

    assign absent = (idle == 5'(TIMEOUT));

    // The synchroniser leaves reset low, so the first rise after reset can be false. A window
    // therefore starts only after a falling edge has been seen.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            armed <= 1'b0;
        else if (previous && !refdiv)
            armed <= 1'b1;
    end

    // count cycles over a fixed number of refdiv periods
    assign window_long = counting && (cycles == 6'(MAX_CYCLES + 1));
    assign window_end  = window_long || (counting && rise && periods == 2'(PERIODS - 1));
    assign window_ok   = !window_long && cycles >= 6'(MIN_CYCLES);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            counting <= 1'b0;
            periods  <= '0;
            cycles   <= '0;
        end else if (!counting) begin
            if (rise && armed) begin
                counting <= 1'b1;
                periods  <= '0;
                cycles   <= 6'd1;
            end
        end else if (window_long) begin
            // Call a slow or stopped reference out of range at once, and start again on the next
            // rising edge, so that a returning reference is judged on a whole window.
            counting <= 1'b0;
        end else if (window_end) begin
            periods <= '0;
            cycles  <= 6'd1;
        end else begin
            if (rise)
                periods <= periods + 2'd1;
            cycles <= cycles + 6'd1;
        end
    end

    // Set the fault on one window out of range, and clear it only after two in range in a row,
    // so that a reference on the edge of the range does not restart calibration every window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            measured     <= 1'b0;
            out_of_range <= 1'b0;
            last_ok      <= 1'b0;
        end else if (window_end) begin
            measured <= 1'b1;
            last_ok  <= window_ok;
            if (!window_ok)
                out_of_range <= 1'b1;
            else if (last_ok)
                out_of_range <= 1'b0;
        end
    end

endmodule
