// Reference range check at one frequency
`timescale 1ns / 1fs

module ref_range_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic refdiv = 1'b0;
    logic refdiv_s;
    logic absent;
    logic measured;
    logic out_of_range;
    real  mhz;
    real  half_ns;
    int   in_range = 0;
    int   faults = 0;

    sync2 sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (refdiv),
        .q     (refdiv_s)
    );

    ref_mon monitor (
        .clk          (clk),
        .rst_n        (rst_n),
        .refdiv       (refdiv_s),
        .absent       (absent),
        .measured     (measured),
        .out_of_range (out_of_range)
    );

    always #2.5 clk = !clk;

    initial begin
        if (!$value$plusargs("mhz=%f", mhz) || mhz < 0.0) begin
            $display("ref_range_tb: no reference frequency given");
            $finish;
        end
        $display("ref_range_tb: %0.1f MHz", mhz);

        // run 40 resets, each with the reference moved 0.137 ns against the clock
        for (int phase = 0; phase < 40; phase++) begin
            rst_n  = 1'b0;
            refdiv = 1'b0;
            #(1.0 + 0.137 * phase);
            rst_n = 1'b1;
            if (mhz > 0.0) begin
                half_ns = 16.0e3 / mhz;
                repeat (40) #(half_ns) refdiv = !refdiv;
            end else begin
                #2000.0;
            end
            if (absent || out_of_range)
                faults++;
            else if (measured)
                in_range++;
            else
                $display("ref_range_tb: no measurement at phase %0d", phase);
        end

        $display("in_range = %0d", in_range);
        $display("faults = %0d", faults);
        $finish;
    end

endmodule
