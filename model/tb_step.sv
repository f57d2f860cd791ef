// Period step in lock
`timescale 1ns/1fs

module tb_step;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [6:0] trim;
  logic       cp_en, preset, guard_en, locked, lol, cal_fail;

  real period_ps, duty, step, last_edge_ps;
  int  timeout_cycles, lock_cycles, after_cycles, cycles, trace;
  string trace_name;

  dll_model dut (.*);

  always #2.5 clk = !clk;

  initial begin
    if (!$value$plusargs("period_ps=%f", period_ps)) $fatal(1, "no +period_ps");
    if (!$value$plusargs("step=%f", step)) $fatal(1, "no +step");
    if (!$value$plusargs("trace=%s", trace_name)) $fatal(1, "no +trace");
    if (!$value$plusargs("duty=%f", duty)) duty = 0.5;
    if (!$value$plusargs("lock_cycles=%d", lock_cycles)) lock_cycles = 64;
    if (!$value$plusargs("after_cycles=%d", after_cycles)) after_cycles = 96;
    if (!$value$plusargs("timeout_cycles=%d", timeout_cycles)) timeout_cycles = 4000;
    dut.ref_period_ps = period_ps;
    dut.ref_duty = duty;

    // lock from reset, band search included
    #13.7 rst_n = 1'b1;
    cycles = 0;
    while (!locked && cycles < timeout_cycles) begin
      @(posedge clk);
      cycles++;
    end
    if (!locked) begin
      $display("RESULT locked=0");
      $finish;
    end

    // trace every t0 edge from a few cycles before the step
    trace = $fopen(trace_name, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_name);
    repeat (lock_cycles - 8) @(dut.t0_tick);
    last_edge_ps = $realtime * 1000.0;
    repeat (8) begin
      @(dut.t0_tick);
      $fdisplay(trace, "%.4f %.6f %.6f", $realtime * 1000.0, $realtime * 1000.0 - last_edge_ps,
                dut.phase_error_ps);
      last_edge_ps = $realtime * 1000.0;
    end

    // step the period; the reference takes it at its next rising edge
    dut.ref_period_ps = period_ps * (1.0 + step);
    repeat (after_cycles) begin
      @(dut.t0_tick);
      $fdisplay(trace, "%.4f %.6f %.6f", $realtime * 1000.0, $realtime * 1000.0 - last_edge_ps,
                dut.phase_error_ps);
      last_edge_ps = $realtime * 1000.0;
    end
    $fclose(trace);
    $display("RESULT locked=%0d lol=%0d assertions=%0d", locked, lol, dut.assert_failures);
    $finish;
  end
endmodule
