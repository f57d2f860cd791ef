// Reset test for iriedge_ctrl
`timescale 1ns / 1ps

module reset_tb;

    localparam real CLK_HALF     = 2.5;
    localparam int  RESET_CYCLES = 8;
    localparam int  CHECK_CYCLES = 400;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [3:0] reg_addr;
    logic [7:0] reg_wdata;
    logic       reg_we;
    logic [7:0] reg_rdata;
    logic       late;
    logic       inwin;
    logic [3:0] tq;
    logic       refdiv;
    logic [4:0] band;
    logic [6:0] trim;
    logic [5:0] trim_sink;
    logic [5:0] trim_replica;
    logic [3:0] pump;
    logic       cp_en;
    logic       preset;
    logic       guard_en;
    logic       locked;
    logic       lol;
    logic       cal_fail;

    logic [41:0] outputs;

    int unknowns = 0;
    int checks   = 0;
    int seed     = 7;

    iriedge_ctrl dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .late      (late),
        .inwin     (inwin),
        .tq        (tq),
        .refdiv    (refdiv),
        .band      (band),
        .trim      (trim),
        .trim_sink (trim_sink),
        .trim_replica (trim_replica),
        .pump      (pump),
        .cp_en     (cp_en),
        .preset    (preset),
        .guard_en  (guard_en),
        .locked    (locked),
        .lol       (lol),
        .cal_fail  (cal_fail)
    );

    // Icarus 13 reads $isunknown of a concatenation as 1, so the outputs are gathered first
    assign outputs = {reg_rdata, band, trim, trim_sink, trim_replica, pump, cp_en, preset, guard_en,
                      locked, lol, cal_fail};

    always #(CLK_HALF) clk = ~clk;

    // Drive the PD outputs away from the clock edges, at a rate unrelated to clk
    always #(1.7) begin
        late   = $urandom(seed) % 2;
        inwin  = $urandom(seed) % 2;
        tq     = ($urandom(seed) % 4 == 0) ? 4'($urandom(seed)) : 4'b1100;
    end

    always #(20.3) refdiv = ~refdiv;

    task automatic check(input string phase);
        checks++;
        if ($isunknown(outputs)) begin
            unknowns++;
            $display("%0.1f ns %s: unknown output rdata=%b band=%b trim=%b cp_en=%b preset=%b guard_en=%b locked=%b lol=%b cal_fail=%b (addr %0d)",
                     $realtime, phase, reg_rdata, band, trim, cp_en, preset, guard_en, locked,
                     lol, cal_fail, reg_addr);
        end
    endtask

    initial begin
        // drive every input before reset
        rst_n     = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = 8'd0;
        reg_we    = 1'b0;
        late      = 1'b0;
        inwin     = 1'b0;
        tq        = 4'b0000;
        refdiv    = 1'b0;
        $display("reset_tb: reset asserted");

        // check while reset is held
        #1;
        repeat (RESET_CYCLES) begin
            @(negedge clk);
            reg_addr = reg_addr + 4'd1;
            #0.5 check("in reset");
        end

        // release between clock edges
        #1.2 rst_n = 1'b1;
        $display("reset_tb: reset released at %0.1f ns", $realtime);

        // read every address while the sequencer runs, with random writes in the second half
        for (int cycle = 0; cycle < CHECK_CYCLES; cycle++) begin
            @(negedge clk);
            reg_addr = reg_addr + 4'd1;
            if (cycle >= CHECK_CYCLES / 2) begin
                reg_we    = $urandom(seed) % 4 == 0;
                reg_wdata = 8'($urandom(seed));
            end
            #0.5 check("after reset");
            @(posedge clk);
            #0.5 check("after edge");
        end

        $display("reset_tb: %0d checks over %0d cycles", checks, CHECK_CYCLES);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
