// Reference monitor over a pattern of windows
`timescale 1ns / 1fs

module ref_hyst_tb;

    localparam real IN_HALF  = 16.0e3 / 720.0;
    localparam real OUT_HALF = 16.0e3 / 560.0;

    logic  clk = 1'b0;
    logic  rst_n = 1'b1;
    logic  refdiv = 1'b0;
    logic  refdiv_s;
    logic  absent;
    logic  measured;
    logic  out_of_range;
    string windows;
    string faults = "";
    real   half_ns;
    int    closed = 0;
    event  boundary;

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

    // read the fault once the window has passed the synchroniser and closed
    always @(boundary) begin
        #15.0;
        if (absent !== 1'b0 || measured !== 1'b1 || $isunknown(out_of_range))
            $display("ref_hyst_tb: window %0d not measured", closed);
        else
            faults = {faults, out_of_range ? "1" : "0"};
        closed++;
    end

    initial begin
        if (!$value$plusargs("windows=%s", windows) || windows.len() == 0) begin
            $display("ref_hyst_tb: no window pattern given");
            $finish;
        end
        for (int k = 0; k < windows.len(); k++)
            if (windows[k] != "I" && windows[k] != "O") begin
                $display("ref_hyst_tb: window %0d reads '%s', not I or O", k, windows[k]);
                $finish;
            end
        $display("ref_hyst_tb: windows %s", windows);

        // arm the monitor with one period, then rise to start the first window
        #0.5 rst_n = 1'b0;
        #1.3 rst_n = 1'b1;
        #(IN_HALF) refdiv = 1'b1;
        #(IN_HALF) refdiv = 1'b0;
        #(IN_HALF) refdiv = 1'b1;

        // four refdiv periods a window, read the fault once the window has closed
        for (int k = 0; k < windows.len(); k++) begin
            half_ns = (windows[k] == "I") ? IN_HALF : OUT_HALF;
            repeat (4) begin
                #(half_ns) refdiv = 1'b0;
                #(half_ns) refdiv = 1'b1;
            end
            -> boundary;
        end
        #20.0;

        if (faults.len() == windows.len())
            $display("FAULTS %s", faults);
        $finish;
    end

endmodule
