// Known answers of the trim controller
`timescale 1ns / 1ps

module trim_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b1;
    logic       locked = 1'b0;
    logic       late = 1'b0;
    logic       inwin = 1'b1;
    logic       load = 1'b0;
    logic [3:0] load_code = 4'd0;
    logic [3:0] trim;

    int shares [6] = '{64, 0, 48, 47, 16, 17};
    int late_share = 0;
    int miss_every = 0;
    int cycle = 0;

    trim_ctl dut (.*);

    always #2.5 clk = ~clk;

    // late on a fixed share of every 64 cycles, window misses at a fixed spacing
    always @(negedge clk) begin
        cycle++;
        late  = (cycle % 64) < late_share;
        inwin = !(miss_every > 0 && cycle % miss_every == 0);
    end

    task automatic restart();
        rst_n = 1'b0;
        locked = 1'b0;
        enable = 1'b1;
        miss_every = 0;
        #7 rst_n = 1'b1;
        @(negedge clk) locked = 1'b1;
    endtask

    task automatic run(input int share, input int cycles);
        late_share = share;
        repeat (cycles) @(negedge clk);
    endtask

    task automatic result(input string name);
        $display("RESULT %s=%0d", name, trim);
    endtask

    initial begin
        // one trial with each share of late
        foreach (shares[k]) begin
            restart();
            run(shares[k], 140);
            $display("RESULT share_%0d=%0d", shares[k], trim);
        end

        // first trial not over yet
        restart();
        run(64, 120);
        result("early_look");

        // steady late walks down to the end of its travel
        restart();
        run(64, 2000);
        result("clamp_low");
        restart();
        run(0, 2000);
        result("clamp_high");

        // a reversal steps back and freezes until TRACK is entered again
        restart();
        run(64, 140);
        run(0, 300);
        result("reversal");
        run(0, 600);
        result("frozen");
        @(negedge clk) locked = 1'b0;
        @(negedge clk) locked = 1'b1;
        run(64, 140);
        result("reentry");

        // a miss on the trial after a step undoes it and freezes
        restart();
        run(64, 140);
        miss_every = 7;
        run(64, 10);
        miss_every = 0;
        run(64, 600);
        result("undo");

        // a miss in every batch keeps the code
        restart();
        miss_every = 50;
        run(64, 1000);
        result("misses");

        // no trim out of lock or with the enable bit clear
        restart();
        locked = 1'b0;
        run(64, 500);
        result("unlocked");
        restart();
        enable = 1'b0;
        run(64, 500);
        result("disabled");

        // a loaded code, then a trial from it
        restart();
        @(negedge clk) begin load = 1'b1; load_code = 4'd3; end
        @(negedge clk) load = 1'b0;
        result("loaded");
        run(0, 140);
        result("loaded_step");

        $finish;
    end

endmodule
