// iriedge real-number loop model
`timescale 1ns/1fs

module dll_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,
  output logic [4:0] band,
  output logic [6:0] trim,
  output logic       cp_en,
  output logic       preset,
  output logic       guard_en,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail
);

`include "model_params.svh"

  localparam int KNOTS = 9;
  localparam int HISTORY = 8;
  localparam real LOCK_ERROR_PS = 10.0;
  localparam real WINDOW_MARGIN = 0.15;

  // sequencer states, as STATUS reports them
  localparam logic [2:0] STATE_RESET = 3'd0, STATE_SEARCH = 3'd2, STATE_ACQUIRE = 3'd3,
                         STATE_TRACK = 3'd4;

  // testbench inputs
  real ref_period_ps = 1250.0;
  real ref_duty = 0.5;
  bit  ref_present = 1'b1;
  real pd_offset_ps = 0.0;
  real sampler_offset_ps = 0.0;

  // observed state
  real phase_error_ps = 0.0;
  real vctrl = P_VDD / 2.0;
  real delay_ps = 0.0;
  int  ref_edges = 0;
  int  out_edges = 0;
  int  assert_failures = 0;

  // detector outputs
  logic       late = 1'b0;
  logic       inwin = 1'b0;
  logic [3:0] tq = 4'b0000;
  logic       refdiv = 1'b0;
  logic [3:0] pump;

  iriedge_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
    .reg_we(reg_we), .reg_rdata(reg_rdata), .late(late), .inwin(inwin), .tq(tq),
    .refdiv(refdiv), .band(band), .trim(trim), .pump(pump), .cp_en(cp_en), .preset(preset),
    .guard_en(guard_en), .locked(locked), .lol(lol), .cal_fail(cal_fail)
  );

  // fitted curves at the knots: line A and B, pump up and dn
  localparam int LINE_A = 0, LINE_B = 1, PUMP_UP = 2, PUMP_DN = 3;
  real knot_v [0:KNOTS-1] = '{P_KNOT_V0, P_KNOT_V1, P_KNOT_V2, P_KNOT_V3, P_KNOT_V4,
                             P_KNOT_V5, P_KNOT_V6, P_KNOT_V7, P_KNOT_V8};
  real curve_y [0:3][0:KNOTS-1] = '{
    '{P_LINE_A0, P_LINE_A1, P_LINE_A2, P_LINE_A3, P_LINE_A4,
      P_LINE_A5, P_LINE_A6, P_LINE_A7, P_LINE_A8},
    '{P_LINE_B0, P_LINE_B1, P_LINE_B2, P_LINE_B3, P_LINE_B4,
      P_LINE_B5, P_LINE_B6, P_LINE_B7, P_LINE_B8},
    '{P_UP_UA0, P_UP_UA1, P_UP_UA2, P_UP_UA3, P_UP_UA4,
      P_UP_UA5, P_UP_UA6, P_UP_UA7, P_UP_UA8},
    '{P_DN_UA0, P_DN_UA1, P_DN_UA2, P_DN_UA3, P_DN_UA4,
      P_DN_UA5, P_DN_UA6, P_DN_UA7, P_DN_UA8}};
  real curve_slope [0:3][0:KNOTS-1] = '{
    '{P_LINE_SA0, P_LINE_SA1, P_LINE_SA2, P_LINE_SA3, P_LINE_SA4,
      P_LINE_SA5, P_LINE_SA6, P_LINE_SA7, P_LINE_SA8},
    '{P_LINE_SB0, P_LINE_SB1, P_LINE_SB2, P_LINE_SB3, P_LINE_SB4,
      P_LINE_SB5, P_LINE_SB6, P_LINE_SB7, P_LINE_SB8},
    '{P_UP_SU0, P_UP_SU1, P_UP_SU2, P_UP_SU3, P_UP_SU4,
      P_UP_SU5, P_UP_SU6, P_UP_SU7, P_UP_SU8},
    '{P_DN_SU0, P_DN_SU1, P_DN_SU2, P_DN_SU3, P_DN_SU4,
      P_DN_SU5, P_DN_SU6, P_DN_SU7, P_DN_SU8}};
  real pump_scale [0:15] = '{
    P_PUMP_SCALE0, P_PUMP_SCALE1, P_PUMP_SCALE2, P_PUMP_SCALE3, P_PUMP_SCALE4, P_PUMP_SCALE5,
    P_PUMP_SCALE6, P_PUMP_SCALE7, P_PUMP_SCALE8, P_PUMP_SCALE9, P_PUMP_SCALE10, P_PUMP_SCALE11,
    P_PUMP_SCALE12, P_PUMP_SCALE13, P_PUMP_SCALE14, P_PUMP_SCALE15};
  real bit_weight [0:4] = '{P_BIT_WEIGHT0, P_BIT_WEIGHT1, P_BIT_WEIGHT2, P_BIT_WEIGHT3,
                            P_BIT_WEIGHT4};

  // edge history of t0 and the line delay that each edge met
  real rise_ps [0:HISTORY-1];
  real fall_ps [0:HISTORY-1];
  real line_ps [0:HISTORY-1];
  int  t0_edges = 0;
  int  valid_edges = 0;
  event t0_tick;
  real duty_now = 0.5;
  real period_now = 1250.0;
  logic outside_window = 1'b0;

  // reject parameters that no block run could give
  initial begin
    if (!(P_VDD > 0.5 && P_VDD < 1.0) || !(P_CLOOP_FF > 0.0) || !(P_OVERLAP_PS > 0.0)
        || !(P_WINDOW_PS > 0.0) || !(P_TRIM_STEP > 0.0 && P_TRIM_STEP < 0.1)) begin
      $display("ASSERTION model parameters out of range (vdd %g, C %g fF, overlap %g ps, trim step %g)",
               P_VDD, P_CLOOP_FF, P_OVERLAP_PS, P_TRIM_STEP);
      $fatal(1, "bad model parameters");
    end
    for (int k = 1; k < KNOTS; k++)
      if (!(knot_v[k] > knot_v[k-1])) $fatal(1, "model knots are not increasing");
    for (int c = 1; c < 16; c++)
      if (!(pump_scale[c] > pump_scale[c-1] && pump_scale[0] > 0.0))
        $fatal(1, "model pump scales do not rise with the code");
  end

  function automatic real now_ps();
    return $realtime * 1000.0;
  endfunction

  // cubic Hermite on the knots, straight beyond the end knots
  function automatic real hermite(input int curve, input real v);
    int k;
    real h, s;
    if (v <= knot_v[0])
      return curve_y[curve][0] + curve_slope[curve][0] * (v - knot_v[0]);
    if (v >= knot_v[KNOTS-1])
      return curve_y[curve][KNOTS-1] + curve_slope[curve][KNOTS-1] * (v - knot_v[KNOTS-1]);
    k = 0;
    while (v > knot_v[k+1]) k++;
    h = knot_v[k+1] - knot_v[k];
    s = (v - knot_v[k]) / h;
    return (2*s**3 - 3*s**2 + 1) * curve_y[curve][k]
         + (s**3 - 2*s**2 + s) * h * curve_slope[curve][k]
         + (3*s**2 - 2*s**3) * curve_y[curve][k+1]
         + (s**3 - s**2) * h * curve_slope[curve][k+1];
  endfunction

  function automatic real code_scale();
    return $isunknown(pump) ? 1.0 : pump_scale[pump];
  endfunction

  function automatic real clamp(input real v, input real low, input real high);
    return v < low ? low : (v > high ? high : v);
  endfunction

  function automatic real bank_share(input logic [4:0] code);
    real share = 0.0;
    for (int k = 0; k < 5; k++) if (code[k]) share += bit_weight[k];
    return share;
  endfunction

  // Beyond the window the delay goes on along its end slope, and the pump
  // keeps its end current, because no block run covers those voltages.
  function automatic real line_delay(input logic [4:0] code, input real v);
    real delay;
    delay = hermite(LINE_A, v) + bank_share(code) * hermite(LINE_B, v);
    return delay > 1.0 ? delay : 1.0;
  endfunction

  // Trim codes above 64 add legs to the sink, codes below it to the replica sink, which the
  // servo copies into the source. Code 0 adds what code 1 does.
  function automatic real sink_legs();
    return trim >= 7'd64 ? $itor(trim) - 64.0 : 0.0;
  endfunction

  function automatic real replica_legs();
    return trim >= 7'd64 ? 0.0 : (trim == 7'd0 ? 63.0 : 64.0 - $itor(trim));
  endfunction

  // The block runs give the pump at code 4, and the code scales both sides
  function automatic real up_current(input real v);
    return hermite(PUMP_UP, clamp(v, knot_v[0], knot_v[KNOTS-1])) * code_scale()
           * (1.0 + replica_legs() * P_TRIM_STEP);
  endfunction

  function automatic real dn_current(input real v);
    return hermite(PUMP_DN, clamp(v, knot_v[0], knot_v[KNOTS-1])) * code_scale()
           * (1.0 + sink_legs() * P_TRIM_STEP);
  endfunction

  // Levels of taps 1 to 5 at a time, from the launched edges, newest first.
  // Each tap keeps the newest rise and fall that have passed, because an
  // edge cannot overtake an earlier one in the line.
  task automatic sample_taps(input real at_ps, output logic [5:1] level);
    real moment;
    logic [5:1] rise_seen, fall_seen;
    real last_rise [1:5];
    real last_fall [1:5];
    int slot;
    rise_seen = '0;
    fall_seen = '0;
    for (int age = 1; age <= HISTORY - 1 && age <= valid_edges; age++) begin
      slot = (t0_edges - age) % HISTORY;
      for (int k = 1; k <= 5; k++) begin
        moment = rise_ps[slot] + k * line_ps[slot] / 5.0;
        if (!rise_seen[k] && moment <= at_ps) begin
          rise_seen[k] = 1'b1;
          last_rise[k] = moment;
        end
        // an edge whose t0 has not fallen yet carries its rise alone
        moment = fall_ps[slot] + k * line_ps[slot] / 5.0;
        if (!fall_seen[k] && fall_ps[slot] > rise_ps[slot] && moment <= at_ps) begin
          fall_seen[k] = 1'b1;
          last_fall[k] = moment;
        end
      end
      if (&rise_seen && &fall_seen) break;
    end
    for (int k = 1; k <= 5; k++)
      level[k] = rise_seen[k] && (!fall_seen[k] || last_rise[k] > last_fall[k]);
  endtask

  task automatic fire(input string message);
    assert_failures++;
    $display("ASSERTION %0.3f ns: %s", $realtime, message);
  endtask

  // one rising edge of t0: detector, pump, then the delay that this edge meets
  task automatic t0_rise();
    real now, window_start, window_end, t5, error, pd_error, up_ps, dn_ps, charge;
    logic paired, tq1, tq2, tq3, tq4, ok, short_line, tracking;
    logic [5:1] taps;
    logic [5:1] centre;
    int slot;

    now = now_ps();
    window_start = valid_edges > 0 ? fall_ps[(t0_edges - 1) % HISTORY] : now;
    window_end = now + duty_now * period_now;

    // pair t5 with the nearest t0, the one whose falling edge follows it
    paired = 1'b0;
    for (int age = HISTORY - 1; age >= 1; age--) begin
      if (age <= valid_edges && !paired) begin
        slot = (t0_edges - age) % HISTORY;
        t5 = rise_ps[slot] + line_ps[slot];
        if (t5 > window_start && t5 <= window_end) begin
          paired = 1'b1;
          error = t5 - now;
        end
      end
    end

    // samplers on t0, the centre one with its own offset
    sample_taps(now, taps);
    centre = taps;
    if (sampler_offset_ps != 0.0) sample_taps(now + sampler_offset_ps, centre);
    {tq4, tq3, tq2, tq1} = taps[4:1];
    tq = taps[4:1];
    late = !centre[5];
    inwin = paired && error <= P_WINDOW_PS && error >= -P_WINDOW_PS;
    if (paired) phase_error_ps = error;

    // PFD with its overlap, or the guard holding one side for the cycle
    ok = !tq1 && !tq2 && tq3 && tq4;
    short_line = !tq1 && !tq2 && !tq3;
    if (guard_en && !ok) begin
      up_ps = short_line ? 0.0 : period_now;
      dn_ps = short_line ? period_now : 0.0;
    end else if (paired) begin
      pd_error = error - pd_offset_ps;
      up_ps = P_OVERLAP_PS + (pd_error > 0.0 ? pd_error : 0.0);
      dn_ps = P_OVERLAP_PS + (pd_error < 0.0 ? -pd_error : 0.0);
    end else begin
      // no t5 before t0 falls: up runs until the clear
      up_ps = duty_now * period_now;
      dn_ps = 0.0;
    end

    // pump charge on the loop capacitor, uA ps / fF = mV
    if (cp_en && !preset) begin
      charge = up_current(vctrl) * up_ps - dn_current(vctrl) * dn_ps;
      vctrl = clamp(vctrl + 1.0e-3 * charge / P_CLOOP_FF, 0.0, P_VDD);
    end
    if (preset) vctrl = P_VDD / 2.0;

    // launch this edge through the line
    slot = t0_edges % HISTORY;
    rise_ps[slot] = now;
    fall_ps[slot] = now - 1.0;
    line_ps[slot] = line_delay(band, vctrl);
    delay_ps = line_ps[slot];
    t0_edges++;
    if (valid_edges < HISTORY) valid_edges++;
    out_edges += 5;
    if (t0_edges % 16 == 0) refdiv = !refdiv;
    -> t0_tick;

    // vctrl inside the window while tracking, reported once an excursion. A
    // reference step beyond the band drives vctrl to a rail before loss of
    // lock is declared, so only cycles within the lock error count as tracking.
    tracking = ctrl.state == STATE_TRACK && paired
               && phase_error_ps <= LOCK_ERROR_PS && phase_error_ps >= -LOCK_ERROR_PS;
    if (tracking && (vctrl < WINDOW_MARGIN || vctrl > P_VDD - WINDOW_MARGIN)) begin
      if (!outside_window)
        fire($sformatf("vctrl %.4f V outside the window while tracking", vctrl));
      outside_window = 1'b1;
    end else begin
      outside_window = 1'b0;
    end
  endtask

  task automatic t0_fall();
    fall_ps[(t0_edges - 1) % HISTORY] = now_ps();
  endtask

  // Stage 0 sits between the reference and t0 and shares vctrl, so a pump
  // correction also moves the next t0 by a fifth of the line's change.
  initial begin : reference
    real stage_ns;
    forever begin
      if (!ref_present) begin
        wait (ref_present);
        valid_edges = 0;
      end
      period_now = ref_period_ps;
      duty_now = ref_duty;
      ref_edges++;
      stage_ns = line_delay(band, vctrl) / 5000.0;
      fork
        begin
          #(stage_ns);
          t0_rise();
        end
      join_none
      #(duty_now * period_now / 1000.0);
      stage_ns = line_delay(band, vctrl) / 5000.0;
      fork
        begin
          #(stage_ns);
          if (valid_edges > 0) t0_fall();
        end
      join_none
      #((1.0 - duty_now) * period_now / 1000.0);
    end
  end

  always @(posedge preset) vctrl = P_VDD / 2.0;

  // band moves only while searching, the one-band retry of ACQUIRE included
  logic [2:0] state_before = STATE_RESET;

  function automatic logic searching(input logic [2:0] state);
    return state == STATE_SEARCH || state == STATE_ACQUIRE;
  endfunction

  always @(posedge clk) state_before <= ctrl.state;

  always @(band)
    if (rst_n && ctrl.state != STATE_RESET && !$isunknown(band)
        && !searching(ctrl.state) && !searching(state_before))
      fire($sformatf("band moved to %0d in state %0d", band, ctrl.state));

  // locked only with the phase error inside 10 ps
  always @(posedge locked)
    if (phase_error_ps > LOCK_ERROR_PS || phase_error_ps < -LOCK_ERROR_PS)
      fire($sformatf("locked raised with a phase error of %.2f ps", phase_error_ps));

  // An error beyond 10 ps may keep locked high only as long as the loss rule needs to see it:
  // 8 misses, two synchroniser flops and the output flop.
  localparam int LOSS_CYCLES = 11;
  int beyond_cycles = 0;

  always @(posedge clk)
    if (!locked || (phase_error_ps <= LOCK_ERROR_PS && phase_error_ps >= -LOCK_ERROR_PS)) begin
      beyond_cycles = 0;
    end else begin
      beyond_cycles++;
      if (beyond_cycles == LOSS_CYCLES + 1)
        fire($sformatf("locked held for %0d cycles with a phase error of %.2f ps",
                       beyond_cycles, phase_error_ps));
    end

endmodule
