// Known answers of the lock detector
`timescale 1ns / 1ps

module lock_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       clear = 1'b0;
    logic       run = 1'b1;
    logic       inwin = 1'b1;
    logic [3:0] tq = 4'b1100;
    logic       lock;
    logic       loss;
    logic       pending;

    logic [15:0] miss_mask = '0;
    int          cycle = 0;
    int          lock_at;
    bit          bad_pattern = 1'b0;

    lock_det dut (.*);

    always #2.5 clk = ~clk;

    // window misses on a 16-sample pattern, counted from the reset release
    always @(negedge clk) begin
        inwin = !miss_mask[cycle % 16];
        tq    = bad_pattern ? 4'b1000 : 4'b1100;
        cycle++;
    end

    task automatic restart(input logic [15:0] mask);
        rst_n = 1'b0;
        miss_mask = mask;
        bad_pattern = 1'b0;
        #7;
        @(negedge clk);
        cycle = 0;
        rst_n = 1'b1;
    endtask

    // cycles from the reset release to lock, or 0 when none comes
    task automatic time_lock(input string name, input int limit);
        lock_at = 0;
        for (int k = 1; k <= limit && lock_at == 0; k++) begin
            @(posedge clk);
            #1 if (lock) lock_at = k;
        end
        $display("RESULT %s=%0d", name, lock_at);
    endtask

    // cycles from now to a loss, or 0 when none comes
    task automatic time_loss(input string name, input int limit);
        int lost_at = 0;
        for (int k = 1; k <= limit && lost_at == 0; k++) begin
            @(posedge clk);
            #1 if (!lock) lost_at = k;
        end
        $display("RESULT %s=%0d", name, lost_at);
    endtask

    initial begin
        // whole batches in the window, then 12 and 11 of 16
        restart(16'h0000);
        time_lock("lock_clean", 200);
        restart(16'h000F);
        time_lock("lock_12", 200);
        restart(16'h001F);
        time_lock("lock_11", 400);

        // the last good batch ends on misses or on one good sample, and a window that holds
        // three samples in four
        restart(16'hF000);
        time_lock("lock_end_misses", 200);
        restart(16'h7000);
        time_lock("lock_end_one_good", 200);
        restart(16'h8888);
        time_lock("lock_three_of_four", 200);

        // after four good batches, a batch without a run of three ends the wait
        restart(16'hF000);
        repeat (64) @(posedge clk);
        #1 miss_mask = 16'h9249;
        repeat (8) @(posedge clk);
        #1 $display("RESULT pending_in_wait=%0d", pending);
        repeat (9) @(posedge clk);
        #1 $display("RESULT pending_after_runless=%0d", pending);
        time_lock("lock_runless", 200);

        // a good batch waits for lock as pending, and a failed one ends the wait
        restart(16'h0000);
        repeat (20) @(posedge clk);
        #1 $display("RESULT pending_after_batch=%0d", pending);
        miss_mask = 16'h00FF;
        repeat (40) @(posedge clk);
        #1 $display("RESULT pending_after_failure=%0d", pending);

        // in lock, 7 misses in 16 hold and 8 lose it, and one sample off 0011 loses it at once
        restart(16'h0000);
        time_lock("relock_clean", 200);
        miss_mask = 16'h007F;
        time_loss("loss_7", 200);
        restart(16'h0000);
        time_lock("relock_clean_8", 200);
        miss_mask = 16'h00FF;
        time_loss("loss_8", 200);
        restart(16'h0000);
        time_lock("relock_clean_pattern", 200);
        @(negedge clk) bad_pattern = 1'b1;
        @(negedge clk) bad_pattern = 1'b0;
        time_loss("loss_pattern", 20);

        $finish;
    end

endmodule
