// Known answers of the trim controller
`timescale 1ns / 1ps

module trim_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       enable = 1'b1;
    logic       acquire = 1'b0;
    logic       locked = 1'b0;
    logic       late = 1'b0;
    logic       inwin = 1'b1;
    logic [3:0] tq = 4'b1100;
    logic       load = 1'b0;
    logic [6:0] load_code = 7'd0;
    logic       restore = 1'b0;
    logic [6:0] trim;
    logic       acquire_busy;
    logic       acquire_step;

    int shares [6] = '{64, 0, 48, 47, 16, 17};
    int late_share = 0;
    int miss_every = 0;
    int cycle = 0;
    int acquire_steps = 0;
    int busy_cycles = 0;
    bit pattern = 1'b1;

    trim_ctl dut (.*);

    always #2.5 clk = ~clk;

    // late on a fixed share of every 64 cycles, window misses at a fixed spacing
    always @(negedge clk) begin
        cycle++;
        late  = (cycle % 64) < late_share;
        inwin = !(miss_every > 0 && cycle % miss_every == 0);
        tq    = pattern ? 4'b1100 : 4'b1000;
    end

    always @(posedge clk) begin
        if (acquire_step)
            acquire_steps++;
        if (acquire_busy)
            busy_cycles++;
    end

    task automatic restart();
        rst_n = 1'b0;
        locked = 1'b0;
        acquire = 1'b0;
        enable = 1'b1;
        pattern = 1'b1;
        miss_every = 0;
        acquire_steps = 0;
        busy_cycles = 0;
        #7 rst_n = 1'b1;
        @(negedge clk) locked = 1'b1;
    endtask

    // ACQUIRE instead of TRACK, the window missed on every other sample unless told otherwise
    task automatic restart_acquire();
        restart();
        locked = 1'b0;
        acquire = 1'b1;
        miss_every = 2;
    endtask

    task automatic restore_now();
        @(negedge clk) restore = 1'b1;
        @(negedge clk) restore = 1'b0;
    endtask

    task automatic load_now(input logic [6:0] code);
        @(negedge clk) begin load = 1'b1; load_code = code; end
        @(negedge clk) load = 1'b0;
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

        // a reversal turns back by single codes, and the next one steps back and ends the
        // trim, through a relock, until a restore
        restart();
        run(64, 140);
        run(0, 300);
        result("reversal");
        run(64, 300);
        result("second_reversal");
        run(0, 600);
        result("frozen");
        @(negedge clk) locked = 1'b0;
        @(negedge clk) locked = 1'b1;
        run(64, 140);
        result("reentry");
        restore_now();
        run(64, 140);
        result("restore_unfreezes");

        // four misses in 16 on the trial after a step undo it, and the undone code is never
        // tried again, a relock included
        restart();
        run(64, 140);
        miss_every = 3;
        run(64, 70);
        result("undo");
        miss_every = 0;
        run(64, 1000);
        result("undo_held");
        @(negedge clk) locked = 1'b0;
        @(negedge clk) locked = 1'b1;
        run(64, 600);
        result("undo_relock");
        restart();
        run(64, 140);
        miss_every = 7;
        run(64, 140);
        result("sparse_no_undo");

        // batches that miss in fewer than a quarter of their samples count, denser ones not
        restart();
        miss_every = 50;
        run(64, 1000);
        result("misses");
        restart();
        miss_every = 6;
        run(64, 1000);
        result("some_misses");
        restart();
        miss_every = 3;
        run(64, 1000);
        result("dense_misses");

        // a restore returns the start code, written or from reset, with the whole travel
        restart();
        run(64, 300);
        restore_now();
        result("restore");
        run(64, 2000);
        result("restore_travel");
        restart();
        load_now(7'd5);
        run(64, 140);
        restore_now();
        result("restore_loaded");

        // the second reversal keeps the code whose batch was nearer an even split, in both
        // orders
        restart();
        run(64, 140);
        run(2, 128);
        run(50, 300);
        result("spread_keep");
        restart();
        run(64, 140);
        run(10, 128);
        run(60, 300);
        result("spread_back");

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
        load_now(7'd3);
        result("loaded");
        run(0, 140);
        result("loaded_step");

        // the travel counts from a written code, up to the ends of the code range
        restart();
        load_now(7'd10);
        run(64, 600);
        result("loaded_low_late");
        restart();
        load_now(7'd118);
        run(0, 600);
        result("loaded_high_early");
        restart();
        load_now(7'd118);
        run(64, 140);
        result("loaded_high_late");

        // a write clears the freeze of a reversal
        restart();
        run(64, 140);
        run(0, 300);
        run(64, 300);
        load_now(7'd64);
        run(64, 140);
        result("load_unfreezes");

        // ACQUIRE steps on a batch on 0011 that saw and missed the window, in both directions
        restart_acquire();
        run(64, 140);
        result("acquire_down");
        restart_acquire();
        run(0, 140);
        result("acquire_up");
        $display("RESULT acquire_step_pulses=%0d", acquire_steps);

        // ACQUIRE to the end of the travel, then idle and no longer busy
        restart_acquire();
        run(64, 2000);
        result("acquire_travel");
        $display("RESULT acquire_travel_steps=%0d", acquire_steps);
        $display("RESULT acquire_busy_end=%0d", acquire_busy);

        // an ACQUIRE step on a few misses, none on a batch wholly in the window, wholly out of
        // it or off the 0011 pattern, and no hold of the timeout without the window
        restart_acquire();
        miss_every = 10;
        run(64, 140);
        result("acquire_few_misses");
        restart_acquire();
        miss_every = 0;
        run(64, 400);
        result("acquire_window");
        restart_acquire();
        miss_every = 1;
        run(64, 400);
        result("acquire_blind");
        $display("RESULT acquire_blind_busy=%0d", busy_cycles);
        restart_acquire();
        pattern = 1'b0;
        run(64, 400);
        result("acquire_pattern");
        $display("RESULT acquire_pattern_busy=%0d", busy_cycles);

        // the second reversal in ACQUIRE steps back without a new timeout and ends the trim
        restart_acquire();
        run(64, 140);
        run(0, 300);
        run(64, 600);
        result("acquire_reversal");
        $display("RESULT acquire_reversal_steps=%0d", acquire_steps);

        // no ACQUIRE step with the enable bit clear
        restart_acquire();
        enable = 1'b0;
        run(64, 400);
        result("acquire_disabled");

        $finish;
    end

endmodule
