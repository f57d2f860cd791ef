// Known answers of the model: decode, loop decay and the lock assertion
`timescale 1ns/1fs

module tb_model_check;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [3:0] reg_addr = 4'd0;
  logic [7:0] reg_wdata = 8'd0;
  logic       reg_we = 1'b0;
  logic [7:0] reg_rdata;
  logic [4:0] band;
  logic [6:0] trim;
  logic       cp_en, preset, guard_en, locked, lol, cal_fail;
  real ratio, previous;
  real offsets [3] = '{8.0, 2.0, -8.0};
  logic [6:0] codes [2] = '{7'd66, 7'd62};

  dll_model dut (.*);

  // hold vctrl where the line is the given share of the period, then read the decode
  task automatic decode(input real share);
    // synthetic line: D = 1250 ps - 2000 ps/V (v - 0.35 V) for every band
    dut.vctrl = 0.35 - (share * 1250.0 - 1250.0) / 2000.0;
    repeat (6) @(dut.t0_tick);
    $display("DECODE share=%.3f tq=%b late=%0d inwin=%0d error_ps=%.3f", share, dut.tq,
             dut.late, dut.inwin, dut.phase_error_ps);
  endtask

  task automatic decode_quiet(input real share);
    dut.vctrl = 0.35 - (share * 1250.0 - 1250.0) / 2000.0;
    repeat (6) @(dut.t0_tick);
  endtask

  initial begin
    dut.ref_period_ps = 1250.0;
    dut.ref_duty = 0.5;
    decode(1.0);
    decode(0.80);
    decode(0.86);
    decode(1.004);
    decode(1.02);
    decode(1.22);
    decode(1.30);
    decode(2.0);

    // loop from 24 ps long with the pump on
    dut.vctrl = 0.35 - 24.0 / 2000.0;
    repeat (3) @(dut.t0_tick);
    dut.ctrl.cp_en_hold = 1'b1;
    repeat (12) @(dut.t0_tick);
    previous = dut.phase_error_ps;
    @(dut.t0_tick);
    ratio = dut.phase_error_ps / previous;
    $display("DECAY ratio=%.4f error_ps=%.4f", ratio, dut.phase_error_ps);

    // centre sampler offset: t5 5 ps late reads early behind a sampler 8 ps late
    dut.ctrl.cp_en_hold = 1'b0;
    foreach (offsets[k]) begin
      dut.sampler_offset_ps = offsets[k];
      decode_quiet(1.004);
      $display("SAMPLER offset_ps=%.1f late=%0d inwin=%0d error_ps=%.3f", offsets[k], dut.late,
               dut.inwin, dut.phase_error_ps);
    end
    dut.sampler_offset_ps = 0.0;

    // trim codes 66 and 62 with the loop closed: the sink moves by 3 % a code
    dut.ctrl.cp_en_hold = 1'b1;
    foreach (codes[k]) begin
      dut.ctrl.trim_hold = codes[k];
      repeat (200) @(dut.t0_tick);
      $display("TRIM code=%0d error_ps=%.4f", codes[k], dut.phase_error_ps);
    end
    dut.ctrl.trim_hold = 7'd64;
    dut.ctrl.cp_en_hold = 1'b0;

    // locked raised far from lock must fire
    dut.vctrl = 0.35 - 30.0 / 2000.0;
    dut.ctrl.cp_en_hold = 1'b0;
    repeat (3) @(dut.t0_tick);
    dut.ctrl.locked_hold = 1'b1;
    #1;
    $display("LOCKCHECK assertions=%0d", dut.assert_failures);

    // a band move in TRACK must fire
    dut.ctrl.state = 3'd4;
    #1 dut.ctrl.band_hold = 5'd3;
    #1;
    $display("BANDCHECK assertions=%0d", dut.assert_failures);

    // vctrl below the window in TRACK: nothing while the error is large
    dut.vctrl = 0.1;
    repeat (4) @(dut.t0_tick);
    $display("FARCHECK assertions=%0d", dut.assert_failures);

    // then once an excursion, on a reference that the line meets there
    dut.ref_period_ps = 1750.0;
    repeat (6) @(dut.t0_tick);
    $display("WINDOWCHECK assertions=%0d error_ps=%.3f", dut.assert_failures,
             dut.phase_error_ps);
    $finish;
  end
endmodule
