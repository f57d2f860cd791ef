// Lock from reset at one reference frequency
`timescale 1ns/1fs

module tb_lock;
  localparam int HOLD_CYCLES = 200;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [6:0] trim;
  logic       cp_en, preset, guard_en, locked, lol, cal_fail;

  real period_ps, duty, released, locked_at;
  int  timeout_cycles;
  int  cycles;
  logic lost;

  dll_model dut (.*);

  // 200 MHz logic clock
  always #2.5 clk = !clk;

  initial begin
    if (!$value$plusargs("period_ps=%f", period_ps)) $fatal(1, "no +period_ps");
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("timeout_cycles=%d", timeout_cycles)) timeout_cycles = 4000;
    dut.ref_period_ps = period_ps;
    dut.ref_duty = duty;

    // release reset between clock edges, away from the reference
    #13.7 rst_n = 1'b1;
    released = $realtime;

    // wait for lock, counting logic clocks
    cycles = 0;
    while (!locked && !cal_fail && cycles < timeout_cycles) begin
      @(posedge clk);
      cycles++;
    end
    locked_at = $realtime;

    // hold lock for a while
    lost = 1'b0;
    if (locked)
      repeat (HOLD_CYCLES) begin
        @(posedge clk);
        if (!locked || lol) lost = 1'b1;
      end

    $display("RESULT locked=%0d lock_us=%.4f band=%0d vctrl=%.4f error_ps=%.3f cal_fail=%0d lost=%0d assertions=%0d",
             locked && !lost, (locked_at - released) / 1000.0, band, dut.vctrl,
             dut.phase_error_ps, cal_fail, lost, dut.assert_failures);
    $finish;
  end
endmodule
