// Self-checking testbench of the control logic around the DLL model
`timescale 1ns / 1fs

module logic_tb;

    localparam real CLK_HALF    = 2.5;
    localparam real LOCK_NS     = 2000.0;
    localparam real FAIL_NS     = 3000.0;
    localparam real HOLD_NS     = 10000.0;
    localparam real LOCK_ERROR  = 10.0;
    localparam real MID_SUPPLY  = 0.35;
    localparam int  STATE_RESET = 0;
    localparam int  STATE_TRACK = 4;

    localparam logic [3:0] CTRL   = 4'd0;
    localparam logic [3:0] BAND   = 4'd1;
    localparam logic [3:0] STATUS = 4'd2;
    localparam logic [3:0] TRIM   = 4'd3;
    localparam logic [3:0] PUMP   = 4'd4;
    localparam real TRIM_HOLD   = 8000.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [7:0] reg_wdata = 8'd0;
    logic       reg_we = 1'b0;
    logic [7:0] reg_rdata;
    logic [4:0] band;
    logic [6:0] trim;
    logic       cp_en;
    logic       preset;
    logic       guard_en;
    logic       locked;
    logic       lol;
    logic       cal_fail;

    dll_model dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata),
        .band      (band),
        .trim      (trim),
        .cp_en     (cp_en),
        .preset    (preset),
        .guard_en  (guard_en),
        .locked    (locked),
        .lol       (lol),
        .cal_fail  (cal_fail)
    );

    // Clock, with a one-off stretch of the low phase to move its phase against the reference
    real clk_shift = 0.0;

    always begin
        #(CLK_HALF) clk = 1'b1;
        #(CLK_HALF) clk = 1'b0;
        if (clk_shift > 0.0) begin
            #(clk_shift);
            clk_shift = 0.0;
        end
    end

    // Case bookkeeping
    int    cases = 0;
    int    failures = 0;
    string case_name;
    bit    case_ok;
    int    assertions_at_start;
    real   case_start;
    int    locked_unheld;

    // locked must follow the detector's own lock
    always @(negedge clk)
        if (rst_n && locked && !dut.ctrl.lock)
            locked_unheld++;

    task automatic begin_case(input string name);
        case_name = name;
        case_ok = 1'b1;
        cases++;
        assertions_at_start = dut.assert_failures;
        locked_unheld = 0;
        $display("case %s: start at %0.1f ns", name, $realtime);
    endtask

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            case_ok = 1'b0;
            $display("  %s: %s", case_name, what);
        end
    endtask

    task automatic end_case();
        check(locked_unheld == 0,
              $sformatf("locked high for %0d cycles without the detector's lock", locked_unheld));
        if (dut.assert_failures != assertions_at_start)
            check(1'b0, $sformatf("%0d model assertions fired",
                                  dut.assert_failures - assertions_at_start));
        if (!case_ok)
            failures++;
        $display("case %s: %s", case_name, case_ok ? "PASS" : "FAIL");
    endtask

    // Pump code table from the bench, one hex digit a band from band 0
    logic [3:0] pump_expected [0:31];
    string      pump_table;
    string      digit;

    initial begin
        if (!$value$plusargs("pump_table=%s", pump_table) || pump_table.len() != 32)
            $fatal(1, "no +pump_table of 32 hex digits");
        for (int b = 0; b < 32; b++) begin
            digit = pump_table.substr(b, b);
            pump_expected[b] = digit.atohex();
        end
    end

    // Check the pump code one clock after every band, in every case
    logic [4:0] band_before = 5'd16;
    int         pump_checked = 0;
    int         pump_misses = 0;

    always @(negedge clk) begin
        if (rst_n && !$isunknown(band_before)) begin
            pump_checked++;
            if (dut.pump !== pump_expected[band_before]) begin
                if (pump_misses < 4)
                    $display("  pump code %0d on band %0d at %0.1f ns, not %0d", dut.pump,
                             band_before, $realtime, pump_expected[band_before]);
                pump_misses++;
            end
        end
        band_before = band;
    end

    // Watch the outputs that a case must never see
    bit  locked_seen;
    bit  lol_seen;
    bit  cal_fail_seen;
    bit  pump_in_fail;
    bit  locked_in_fail;
    int  lock_drops;
    real worst_locked_error;

    task automatic clear_watch();
        locked_seen        = 1'b0;
        lol_seen           = 1'b0;
        cal_fail_seen      = 1'b0;
        pump_in_fail       = 1'b0;
        locked_in_fail     = 1'b0;
        lock_drops         = 0;
        worst_locked_error = 0.0;
    endtask

    always @(posedge clk) begin
        if (locked) begin
            locked_seen = 1'b1;
            if ($abs(dut.phase_error_ps) > worst_locked_error)
                worst_locked_error = $abs(dut.phase_error_ps);
        end
        if (lol)
            lol_seen = 1'b1;
        if (cal_fail) begin
            cal_fail_seen = 1'b1;
            if (cp_en || guard_en)
                pump_in_fail = 1'b1;
            if (locked)
                locked_in_fail = 1'b1;
        end
    end

    // Error of the last cycle before the pump runs
    real error_at_close;

    always @(posedge cp_en)
        error_at_close = dut.phase_error_ps / dut.ref_period_ps;

    always @(negedge locked)
        if (rst_n)
            lock_drops++;

    // Register access, between clock edges
    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge clk);
        reg_addr  = address;
        reg_wdata = data;
        reg_we    = 1'b1;
        @(negedge clk);
        reg_we    = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge clk);
        reg_addr = address;
        #1 data = reg_rdata;
    endtask

    // Trim steps, each with the window misses of the 64 samples before it and the error it left
    int          trim_steps;
    int          trim_undos;
    int          trim_acquire;
    int          trim_blind;
    logic [63:0] miss_history = '0;
    int          recent_misses;
    logic [6:0]  trim_last = 7'd64;
    real         error_last;
    real         error_left;
    real         last_step_ns;
    bit          trim_written;
    int          outside_cycles;
    logic [6:0]  trim_min;
    logic [6:0]  trim_max;

    task automatic clear_trim_watch();
        trim_min     = trim;
        trim_max     = trim;
        trim_steps   = 0;
        trim_undos   = 0;
        trim_acquire = 0;
        trim_blind   = 0;
        error_left   = 0.0;
        last_step_ns = -1.0;
        trim_written = 1'b0;
        outside_cycles = 0;
    endtask

    always @(dut.t0_tick)
        if (locked && $abs(dut.phase_error_ps) > dut.P_WINDOW_PS)
            outside_cycles++;

    // Causes of a trim change, read at the posedge before the flops update
    bit         trim_undone;
    bit         trim_restored;
    logic [2:0] state_at_edge;

    always @(posedge clk) begin
        if (reg_we && reg_addr == TRIM)
            trim_written = 1'b1;
        trim_undone   = dut.ctrl.trimmer.undo;
        trim_restored = dut.ctrl.trim_restore;
        state_at_edge = dut.ctrl.state;
    end

    // The trim acts on the posedge, so the window is read at the negedge before it. A step in
    // ACQUIRE needs a batch that both saw and missed the window, and one in TRACK a lock.
    always @(negedge clk) begin
        recent_misses = $countones(miss_history);
        if (trim !== trim_last && rst_n && !trim_written && !trim_restored) begin
            if (trim_undone)
                trim_undos++;
            else if (state_at_edge == 3'd3 && recent_misses >= 1 && recent_misses < 64)
                trim_acquire++;
            else if (locked)
                trim_steps++;
            else
                trim_blind++;
            error_left   = error_last;
            last_step_ns = $realtime;
            $display("  trim %0d to %0d at %0.1f ns in state %0d, error %0.2f ps before, %0d misses in 64",
                     trim_last, trim, $realtime, state_at_edge, error_last, recent_misses);
        end else if (trim !== trim_last && rst_n && trim_restored) begin
            $display("  trim %0d restored to %0d at %0.1f ns", trim_last, trim, $realtime);
        end
        if (trim < trim_min)
            trim_min = trim;
        if (trim > trim_max)
            trim_max = trim;
        trim_written = 1'b0;
        trim_last    = trim;
        error_last   = dut.phase_error_ps;
        miss_history = {miss_history[62:0], !dut.ctrl.inwin_s};
    end

    // Set the reference and reset the logic
    task automatic start(input real mhz, input real duty, input real offset_ps);
        rst_n = 1'b0;
        dut.ref_period_ps = 1.0e6 / mhz;
        dut.ref_duty      = duty;
        dut.ref_present   = 1'b1;
        dut.pd_offset_ps  = offset_ps;
        dut.sampler_offset_ps = 0.0;
        repeat (4) @(posedge clk);
        #1.3 rst_n = 1'b1;
        case_start = $realtime;
        clear_watch();
        clear_trim_watch();
    endtask

    // Wait for a level, at most limit_ns after the case started
    task automatic wait_for(input int which, input bit level, input real limit_ns,
                            output real after_ns);
        bit value;
        after_ns = -1.0;
        while (after_ns < 0.0 && $realtime - case_start < limit_ns) begin
            @(posedge clk);
            case (which)
                0:       value = locked;
                1:       value = lol;
                2:       value = cal_fail;
                default: value = cp_en;
            endcase
            if (value == level)
                after_ns = $realtime - case_start;
        end
    endtask

    localparam int LOCKED   = 0;
    localparam int LOL      = 1;
    localparam int CAL_FAIL = 2;
    localparam int CP_EN    = 3;

    task automatic hold(input real duration_ns);
        #(duration_ns);
    endtask

    // Lock from reset within the lock time, then hold it
    task automatic check_lock(input real hold_ns, output real lock_ns);
        int ref_before, out_before, ref_count, out_count;
        logic [7:0] status;

        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, $sformatf("no lock within %0.0f ns", LOCK_NS));
        if (lock_ns < 0.0)
            return;
        $display("  locked after %0.1f ns on band %0d, phase error %0.2f ps, vctrl %0.3f V",
                 lock_ns, band, dut.phase_error_ps, dut.vctrl);
        check(cp_en && guard_en && !preset, "loop not closed in lock");

        ref_before = dut.ref_edges;
        out_before = dut.out_edges;
        hold(hold_ns);
        ref_count = dut.ref_edges - ref_before;
        out_count = dut.out_edges - out_before;
        check(locked, "lock not held");
        check(lock_drops == 0, $sformatf("lock dropped %0d times", lock_drops));
        check(!lol_seen, "lol raised in lock");
        check(!cal_fail_seen, "cal_fail raised");
        check(worst_locked_error <= LOCK_ERROR,
              $sformatf("phase error of %0.2f ps while locked", worst_locked_error));
        check(out_count >= 5 * ref_count - 5 && out_count <= 5 * ref_count + 5,
              $sformatf("%0d output edges for %0d reference edges", out_count, ref_count));

        read_reg(STATUS, status);
        check(status[0] && !status[1] && !status[2] && status[6:4] == 3'(STATE_TRACK),
              $sformatf("STATUS reads %b in lock", status));
    endtask

    // Calibration must fail on the reference: pump off, band held, never locked
    task automatic check_cal_fail(input real limit_ns);
        real        fail_ns;
        logic [4:0] fail_band;
        logic [7:0] status;
        wait_for(CAL_FAIL, 1'b1, limit_ns, fail_ns);
        check(fail_ns >= 0.0, $sformatf("no cal_fail within %0.0f ns", limit_ns));
        if (fail_ns >= 0.0)
            $display("  cal_fail after %0.1f ns on band %0d", fail_ns, band);
        fail_band = band;
        hold(2000.0);
        read_reg(STATUS, status);
        check(cal_fail, "cal_fail not held");
        check(!cp_en && !guard_en, "pump on after cal_fail");
        check(!pump_in_fail, "pump on while cal_fail");
        check(!locked_seen, "locked raised");
        check(band == fail_band, "band moved in cal_fail");
        check(status[3] && dut.ctrl.sequencer.fail_ref,
              $sformatf("failure not on the reference, STATUS reads %b", status));
    endtask

    // Cases
    real lock_ns;
    real event_ns;
    real start_error;
    real error_now;
    real error_before;
    bit  monotonic;
    real reach_mhz;
    int  found_band;
    int  phase_step;
    int  search_cycles;
    bit  band_stray;
    logic [7:0] value;
    real step_ns;
    int  batch_misses;
    bit  last_missed;
    real step_peak = -1.0;

    // largest error after a reference step, at each t0 edge
    always @(dut.t0_tick)
        if (step_peak >= 0.0 && $abs(dut.phase_error_ps) > step_peak)
            step_peak = $abs(dut.phase_error_ps);

    // The search keeps the longest band that is not long at mid-supply, so the loop must close
    // with the line short by less than one band step (7 %)
    task automatic case_lock(input string name, input real mhz, input real duty);
        begin_case(name);
        start(mhz, duty, 0.0);
        wait_for(CP_EN, 1'b1, LOCK_NS, event_ns);
        start_error = error_at_close;
        $display("  loop closed after %0.1f ns on band %0d at D = %0.4f T", event_ns, band,
                 1.0 + start_error);
        check(event_ns >= 0.0 && start_error <= 0.0 && start_error > -0.07,
              "searched band does not bracket T");
        check_lock(1000.0, lock_ns);
        end_case();
    endtask

    // The trim is switched off here, so the loop must hold the error where the offset puts it
    task automatic case_offset(input string name, input real offset_ps, input bit locks);
        begin_case(name);
        start(800.0, 0.5, offset_ps);
        write_reg(CTRL, 8'h03);
        if (locks) begin
            check_lock(HOLD_NS, lock_ns);
            check(trim == 7'd64, $sformatf("trim moved to %0d while switched off", trim));
            check($abs(dut.phase_error_ps - offset_ps) < 1.5,
                  $sformatf("settled at %0.2f ps", dut.phase_error_ps));
        end else begin
            hold(FAIL_NS + 2000.0);
            check(!locked_seen, "locked raised");
            check(cal_fail_seen && !pump_in_fail, "no cal_fail after the retry, or pump left on");
            $display("  band %0d, cal_fail %b", band, cal_fail);
        end
        end_case();
    endtask

    // Lock with a static error or a centre-sampler offset and let the trim act
    task automatic trim_run(input real offset_ps, input real sampler_ps);
        start(800.0, 0.5, offset_ps);
        dut.sampler_offset_ps = sampler_ps;
        check_lock(TRIM_HOLD, lock_ns);
        $display("  trim %0d after %0d steps and %0d undos, error %0.2f ps, %0.2f ps before the last step",
                 trim, trim_steps, trim_undos, dut.phase_error_ps, error_left);
        $display("  %0d reference cycles outside the window while locked, worst error %0.2f ps",
                 outside_cycles, worst_locked_error);
        check(trim_blind == 0, $sformatf("%0d trim steps outside TRACK and ACQUIRE, or in ACQUIRE without a miss",
                                         trim_blind));
        check(last_step_ns < $realtime - 2000.0, "trim still moving 2 us before the end");
    endtask

    // The error must end within one code step of zero, on the far side of the last step
    task automatic check_trimmed(input bit down);
        check(down ? trim < 7'd64 : trim > 7'd64, $sformatf("trim %0d moved the wrong way", trim));
        check(trim_undos == 0, "a step undone");
        check(trim_steps > 0 && error_left * dut.phase_error_ps <= 0.0,
              $sformatf("error %0.2f ps after the last step from %0.2f ps", dut.phase_error_ps,
                        error_left));
    endtask

    // Lock, step the reference out of the range, then back
    task automatic case_leave_range(input string name, input real lock_mhz, input real out_mhz);
        logic [7:0] status;
        begin_case(name);
        start(lock_mhz, 0.5, 0.0);
        check_lock(200.0, lock_ns);
        dut.ref_period_ps = 1.0e6 / out_mhz;
        case_start = $realtime;
        wait_for(LOCKED, 1'b0, 1000.0, event_ns);
        check(event_ns >= 0.0, $sformatf("lock held at %0.0f MHz", out_mhz));
        $display("  lock dropped after %0.1f ns at %0.0f MHz, phase error %0.2f ps", event_ns,
                 out_mhz, dut.phase_error_ps);
        clear_watch();
        hold(2000.0);
        read_reg(STATUS, status);
        check(!locked_seen, "locked again out of range");
        check(lol && !cp_en && !guard_en, "lol low or pump on out of range");
        check(status[3] && status[1] && !status[0],
              $sformatf("STATUS reads %b out of range", status));
        dut.ref_period_ps = 1.0e6 / lock_mhz;
        case_start = $realtime;
        wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
        check(event_ns >= 0.0, "no relock back in range");
        $display("  relocked after %0.1f ns", event_ns);
        read_reg(STATUS, status);
        check(!status[3] && !lol, $sformatf("STATUS reads %b back in range", status));
        end_case();
    endtask

    // Reference that toggles refdiv for a share of its 32 periods, for the monitor case
    logic refdiv_forced;
    int   refdiv_high = 16;

    always @(dut.ref_edges)
        refdiv_forced = (dut.ref_edges % 32) < refdiv_high;

    // Window misses on a 64-cycle pattern, for the loss-of-lock and trim cases
    logic [63:0] window_mask = '0;
    logic        window_forced;
    logic        edge_inwin;
    int          window_slot = 0;

    // The window read from the model's error, with the mask acting only beyond 7 ps, stands in
    // for jitter near the window edge. Forcing the port cannot read the model's own inwin,
    // because Icarus joins the two nets.
    always @(posedge clk) begin
        window_slot = (window_slot + 1) % 64;
        window_forced <= !window_mask[window_slot];
        edge_inwin    <= $abs(dut.phase_error_ps) <= dut.P_WINDOW_PS
                         && !(window_mask[window_slot] && $abs(dut.phase_error_ps) > 7.0);
    end

    // Windows of the reference monitor and entries to SETTLE, for the hysteresis case
    int   windows_in;
    int   windows_out;
    int   windows_in_pairs;
    int   settle_entries;
    bit   window_last_ok;
    logic [2:0] state_last;

    task automatic clear_window_watch();
        windows_in       = 0;
        windows_out      = 0;
        windows_in_pairs = 0;
        settle_entries   = 0;
        window_last_ok   = 1'b0;
    endtask

    always @(posedge clk) begin
        if (rst_n && dut.ctrl.monitor.window_end) begin
            if (dut.ctrl.monitor.window_ok) begin
                windows_in++;
                if (window_last_ok)
                    windows_in_pairs++;
            end else begin
                windows_out++;
            end
            window_last_ok = dut.ctrl.monitor.window_ok;
        end
        if (rst_n && dut.ctrl.state == 3'd1 && state_last != 3'd1)
            settle_entries++;
        state_last = dut.ctrl.state;
    end

    // Reference switched between 720 and 560 MHz at the end of every range window
    bit alternate_ref = 1'b0;

    always @(posedge clk)
        if (alternate_ref && dut.ctrl.monitor.window_end)
            dut.ref_period_ps = dut.ctrl.monitor.window_ok ? 1.0e6 / 560.0 : 1.0e6 / 720.0;

    // Window missed on one logic clock in six, and seen on one in three up to 3 ps beyond its
    // edge unless blocked
    int   clock_slot = 0;
    bit   window_blocked = 1'b0;
    logic window_sixth;
    logic window_edge;

    always @(posedge clk) begin
        clock_slot = (clock_slot + 1) % 6;
        window_sixth <= $abs(dut.phase_error_ps) <= dut.P_WINDOW_PS && clock_slot != 0;
        window_edge  <= !window_blocked
                        && ($abs(dut.phase_error_ps) <= dut.P_WINDOW_PS
                            || ($abs(dut.phase_error_ps) <= dut.P_WINDOW_PS + 3.0
                                && clock_slot % 3 == 0));
    end

    // A static error just outside the window, seen on its edge, must lock through the trim in
    // ACQUIRE without the band retry
    task automatic case_acquire_trim(input string name, input real offset_ps);
        begin_case(name);
        start(800.0, 0.5, offset_ps);
        force dut.ctrl.inwin = window_edge;
        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, $sformatf("no lock within %0.0f ns", LOCK_NS));
        $display("  locked after %0.1f ns on band %0d with trim %0d after %0d steps in ACQUIRE, error %0.2f ps",
                 lock_ns, band, trim, trim_acquire, dut.phase_error_ps);
        check(trim_acquire == 1 && (offset_ps > 0.0 ? trim == 7'd60 : trim == 7'd68),
              "not one trim step in ACQUIRE, or a step the wrong way");
        check(!dut.ctrl.sequencer.retried, "band retried");
        hold(TRIM_HOLD);
        release dut.ctrl.inwin;
        $display("  trim %0d after %0d steps in TRACK, error %0.2f ps, worst %0.2f ps", trim,
                 trim_steps, dut.phase_error_ps, worst_locked_error);
        check(locked && lock_drops == 0 && !lol_seen && !cal_fail_seen, "lock not held");
        check(worst_locked_error <= LOCK_ERROR,
              $sformatf("phase error of %0.2f ps while locked", worst_locked_error));
        check(trim_blind == 0 && trim_undos == 0,
              $sformatf("%0d steps outside TRACK and ACQUIRE, %0d undos", trim_blind, trim_undos));
        check(trim >= 7'd44 && trim <= 7'd84, $sformatf("trim %0d beyond its travel", trim));
        end_case();
    endtask

    initial begin
        $display("logic_tb: start");

        // lock over the reference range
        case_lock("lock_640", 640.0, 0.5);
        case_lock("lock_720", 720.0, 0.5);
        case_lock("lock_800", 800.0, 0.5);

        // one sample off 0011 in the cycle that lock rises, then +15 ps once locked
        begin_case("lock_cleared_at_entry");
        start(800.0, 0.5, 0.0);
        @(posedge dut.ctrl.lock);
        #0.1 force dut.ctrl.tq_s = 4'b1000;
        @(posedge clk);
        #0.1 release dut.ctrl.tq_s;
        $display("  sample off 0011 at %0.1f ns, state %0d, detector lock %b", $realtime - case_start,
                 dut.ctrl.state, dut.ctrl.lock);
        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, "no lock after the cleared sample");
        dut.pd_offset_ps = 15.0;
        case_start = $realtime;
        wait_for(LOL, 1'b1, 1000.0, event_ns);
        check(event_ns >= 0.0, "no lol within 1 us of the +15 ps error");
        $display("  locked at %0.1f ns, lol %0.1f ns after the +15 ps error", lock_ns, event_ns);
        hold(200.0);
        check(!locked, "locked with +15 ps of error");
        end_case();

        // the window missed on one logic clock in six, in lock and in acquisition
        begin_case("lock_window_sixth");
        start(800.0, 0.5, 0.0);
        force dut.ctrl.inwin = window_sixth;
        check_lock(HOLD_NS, lock_ns);
        release dut.ctrl.inwin;
        end_case();

        // a seed at +12 ps with the centre sampler 10.5 ps late must lock, retry or fail in time
        begin_case("trim_seed_12");
        for (int part = 0; part < 2; part++) begin
            start(800.0, 0.5, 12.0);
            dut.sampler_offset_ps = 10.5;
            if (part == 1)
                force dut.ctrl.inwin = window_edge;
            event_ns = -1.0;
            while (event_ns < 0.0 && $realtime - case_start < 20000.0) begin
                @(posedge clk);
                if (locked || cal_fail || dut.ctrl.sequencer.retried)
                    event_ns = $realtime - case_start;
            end
            $display("  %0s: lock %b, retry %b, cal_fail %b after %0.1f ns, trim %0d after %0d steps in ACQUIRE",
                     part == 0 ? "no window" : "window edge seen", locked,
                     dut.ctrl.sequencer.retried, cal_fail, event_ns, trim, trim_acquire);
            if (part == 0)
                check(event_ns >= 0.0 && event_ns <= LOCK_NS,
                      $sformatf("no lock, retry or cal_fail within %0.0f ns", LOCK_NS));
            wait_for(CAL_FAIL, 1'b1, 5000.0, event_ns);
            $display("  cal_fail after %0.1f ns, trim %0d, %0d steps in ACQUIRE", event_ns, trim,
                     trim_acquire + trim_blind);
            check(event_ns >= 0.0 && !locked_seen, "no cal_fail within 5 us, or locked");
            check(trim == 7'd64, $sformatf("trim %0d at cal_fail", trim));
            check(trim_acquire + trim_blind <= 6 * part,
                  $sformatf("%0d trim steps, more than three a band", trim_acquire + trim_blind));
            release dut.ctrl.inwin;
        end
        end_case();

        // sampler 10 ps late with +4 ps of pump error, held for 20 us
        begin_case("trim_sampler_pump");
        start(800.0, 0.5, 4.0);
        dut.sampler_offset_ps = 10.0;
        clear_window_watch();
        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, "no lock");
        hold(20000.0);
        $display("  trim %0d after %0d steps and %0d undos, error %0.2f ps, worst %0.2f ps, %0d calibrations",
                 trim, trim_steps, trim_undos, dut.phase_error_ps, worst_locked_error, settle_entries);
        $display("  %0d reference cycles outside the window while locked", outside_cycles);
        check(locked && lock_drops == 0 && !lol_seen,
              $sformatf("%0d lock drops in 20 us", lock_drops));
        check(settle_entries <= 1, $sformatf("%0d calibrations", settle_entries));
        end_case();

        // band 31 forced at 800 MHz leaves vctrl on the rail: cal_fail soon, trim at its start
        // Band 0 of the matched line reaches one period at tt, so it would lock.
        begin_case("override_rail_fail");
        start(800.0, 0.5, 0.0);
        write_reg(CTRL, 8'h00);
        write_reg(BAND, 8'h1F);
        write_reg(CTRL, 8'h0F);
        case_start = $realtime;
        clear_watch();
        clear_trim_watch();
        wait_for(CAL_FAIL, 1'b1, 1000.0, event_ns);
        $display("  cal_fail after %0.1f ns, vctrl %0.3f V, error %0.2f ps, trim %0d after %0d steps",
                 event_ns, dut.vctrl, dut.phase_error_ps, trim, trim_acquire + trim_blind);
        check(event_ns >= 0.0, "no cal_fail within 1 us of the enable");
        hold(500.0);
        check(cal_fail && trim == 7'd64, $sformatf("trim %0d in cal_fail", trim));
        write_reg(CTRL, 8'h00);
        write_reg(CTRL, 8'h0B);
        case_start = $realtime;
        clear_watch();
        check_lock(1000.0, lock_ns);
        $display("  next calibration locked after %0.1f ns with trim %0d, error %0.2f ps", lock_ns,
                 trim, dut.phase_error_ps);
        end_case();

        // lock after a band retry, timed from the reset release
        begin_case("retry_lock_time");
        for (int direction = 0; direction < 2; direction++) begin
            start(720.0, 0.5, 0.0);
            force dut.ctrl.inwin = 1'b0;
            wait_for(CP_EN, 1'b1, LOCK_NS, event_ns);
            force dut.ctrl.late = (direction == 0);
            found_band = band;
            @(negedge cp_en);
            release dut.ctrl.inwin;
            release dut.ctrl.late;
            error_now = $realtime - case_start;
            wait_for(LOCKED, 1'b1, 4.0 * LOCK_NS, event_ns);
            $display("  band %0d to %0d, retry at %0.1f ns, locked %0.1f ns after reset, trim %0d",
                     found_band, band, error_now, event_ns, trim);
            check(event_ns >= 0.0 && event_ns <= LOCK_NS,
                  $sformatf("no lock within %0.0f ns of reset", LOCK_NS));
            check(trim == 7'd64, $sformatf("trim %0d after the retry", trim));
        end
        end_case();

        // start with the line at 0.87 T on the band found at 800 MHz
        begin_case("start_087T");
        start(800.0, 0.5, 0.0);
        wait_for(CP_EN, 1'b1, LOCK_NS, event_ns);
        found_band = band;
        write_reg(CTRL, 8'h00);
        write_reg(BAND, 8'(found_band));
        dut.ref_period_ps = dut.delay_ps / 0.87;
        write_reg(CTRL, 8'h0F);
        case_start = $realtime;
        clear_watch();
        @(posedge cp_en);
        start_error = dut.phase_error_ps / dut.ref_period_ps;
        $display("  loop closed at D = %0.3f T on band %0d", 1.0 + start_error, band);
        check($abs(start_error + 0.13) < 0.01, "start not at 0.87 T");
        monotonic = 1'b1;
        error_before = dut.phase_error_ps;
        repeat (40) begin
            @(dut.ref_edges);
            if (dut.phase_error_ps < error_before - 0.5)
                monotonic = 1'b0;
            error_before = dut.phase_error_ps;
        end
        check(monotonic, "phase error moved away from lock");
        $display("  after 40 cycles D = %0.3f T", 1.0 + dut.phase_error_ps / dut.ref_period_ps);
        check_lock(200.0, lock_ns);
        write_reg(CTRL, 8'h0B);
        end_case();

        // reference duty at its limits
        case_lock("duty_49", 800.0, 0.49);
        case_lock("duty_51", 800.0, 0.51);

        // both ends of the reference range at both duty limits
        case_lock("range_640_49", 640.0, 0.49);
        case_lock("range_640_51", 640.0, 0.51);
        case_lock("range_800_49", 800.0, 0.49);
        case_lock("range_800_51", 800.0, 0.51);

        // both ends of the range with the clock moved in 0.5 ns steps over one period
        begin_case("range_ends_phase");
        for (phase_step = 0; phase_step < 20; phase_step++) begin
            clk_shift = 0.5;
            start((phase_step < 10) ? 640.0 : 800.0, 0.5, 0.0);
            wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
            hold(400.0);
            read_reg(STATUS, value);
            check(event_ns >= 0.0 && locked && !lol_seen && !cal_fail_seen && !value[3],
                  $sformatf("%0s MHz, clock moved %0.1f ns: lock %0.1f ns, lol %b, cal_fail %b, STATUS %b",
                            (phase_step < 10) ? "640" : "800", 0.5 * (phase_step % 10 + 1),
                            event_ns, lol_seen, cal_fail_seen, value));
        end
        end_case();

        // static phase errors held by the loop
        case_offset("offset_plus3", 3.0, 1'b1);
        case_offset("offset_minus3", -3.0, 1'b1);
        case_offset("offset_plus15", 15.0, 1'b0);

        // static errors that the trim brings within one code step of zero
        begin_case("trim_plus6");
        trim_run(6.0, 0.0);
        check_trimmed(1'b1);
        end_case();

        begin_case("trim_minus6");
        trim_run(-6.0, 0.0);
        check_trimmed(1'b0);
        end_case();

        // the trim switched off through CTRL leaves the code and the error alone
        begin_case("trim_disabled");
        start(800.0, 0.5, 6.0);
        write_reg(CTRL, 8'h03);
        check_lock(TRIM_HOLD, lock_ns);
        read_reg(CTRL, value);
        check(value == 8'h03, $sformatf("CTRL reads %h", value));
        check(trim == 7'd64 && trim_steps + trim_undos + trim_blind == 0,
              $sformatf("trim moved to %0d", trim));
        check($abs(dut.phase_error_ps - 6.0) < 1.5, $sformatf("settled at %0.2f ps",
                                                              dut.phase_error_ps));
        end_case();

        // a code written through TRIM sets the sink, and a new search keeps it
        begin_case("trim_write");
        start(800.0, 0.5, 0.0);
        write_reg(CTRL, 8'h03);
        check_lock(200.0, lock_ns);
        write_reg(TRIM, 8'hB4);
        read_reg(TRIM, value);
        check(value == 8'h34 && trim == 7'd52, $sformatf("TRIM reads %h", value));
        hold(1000.0);
        start_error = 12.0 * dut.P_OVERLAP_PS * dut.P_TRIM_STEP;
        $display("  error %0.2f ps at code 52, about %0.2f ps expected", dut.phase_error_ps,
                 -start_error);
        check(dut.phase_error_ps < -0.75 * start_error && dut.phase_error_ps > -1.33 * start_error,
              $sformatf("error %0.2f ps at code 52", dut.phase_error_ps));
        write_reg(CTRL, 8'h00);
        write_reg(CTRL, 8'h03);
        case_start = $realtime;
        clear_watch();
        check_lock(200.0, lock_ns);
        check(trim == 7'd52, $sformatf("trim %0d after a new search", trim));
        end_case();

        // centre sampler 10 ps late, on the window's edge
        begin_case("trim_sampler_10");
        trim_run(0.0, 10.0);
        check(trim > 7'd64, $sformatf("trim %0d did not follow the early samples", trim));
        check(trim <= 7'd84, $sformatf("trim %0d beyond its travel of five coarse steps", trim));
        end_case();

        // the same offset applied in lock: the relock cannot reach the window, so the
        // calibration fails after the band retry with the trim back at its start code
        begin_case("offset_plus15_track");
        start(800.0, 0.5, 0.0);
        check_lock(2000.0, lock_ns);
        value = 8'(trim);
        clear_trim_watch();
        dut.pd_offset_ps = 15.0;
        case_start = $realtime;
        wait_for(LOL, 1'b1, 500.0, event_ns);
        check(event_ns >= 0.0 && !locked, "lock held at +15 ps");
        $display("  lol after %0.1f ns at %0.2f ps, trim %0d", event_ns, dut.phase_error_ps, trim);
        clear_watch();
        wait_for(CAL_FAIL, 1'b1, FAIL_NS, event_ns);
        $display("  cal_fail %0.1f ns after the offset, trim %0d after %0d steps", event_ns, trim,
                 trim_steps + trim_acquire + trim_blind);
        check(event_ns >= 0.0 && !locked_seen, "no cal_fail, or locked at +15 ps");
        check(dut.ctrl.sequencer.retried, "cal_fail without the band retry");
        check(trim == 7'd64 && trim_acquire + trim_blind == 0,
              $sformatf("trim %0d in cal_fail after %0d steps", trim, trim_acquire + trim_blind));
        end_case();

        // beyond the window from the start: no trim step, the band retry and cal_fail
        begin_case("offset_plus20");
        start(800.0, 0.5, 20.0);
        wait_for(CAL_FAIL, 1'b1, FAIL_NS, event_ns);
        check(event_ns >= 0.0, $sformatf("no cal_fail within %0.0f ns", FAIL_NS));
        $display("  cal_fail after %0.1f ns on band %0d, trim %0d after %0d steps in ACQUIRE",
                 event_ns, band, trim, trim_acquire);
        check(!locked_seen && !pump_in_fail, "locked, or pump on in cal_fail");
        check(dut.ctrl.sequencer.retried, "cal_fail without the band retry");
        check(trim == 7'd64 && trim_acquire + trim_blind == 0,
              $sformatf("trim %0d after %0d steps in ACQUIRE", trim, trim_acquire + trim_blind));
        end_case();

        // first acquisition made to time out, then one band toward late (the search reads no
        // inwin, so holding it low from reset leaves the search alone)
        begin_case("acquire_retry");
        for (int direction = 0; direction < 2; direction++) begin
            start(720.0, 0.5, 0.0);
            force dut.ctrl.inwin = 1'b0;
            write_reg(CTRL, 8'h03);
            wait_for(CP_EN, 1'b1, LOCK_NS, event_ns);
            if (direction == 0)
                force dut.ctrl.late = 1'b1;
            else
                force dut.ctrl.late = 1'b0;
            found_band = band;
            @(negedge cp_en);
            release dut.ctrl.inwin;
            release dut.ctrl.late;
            check(band == 5'(direction == 0 ? found_band - 1 : found_band + 1),
                  $sformatf("band %0d after the timeout on band %0d with late = %0d", band,
                            found_band, direction == 0));
            wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
            check(event_ns >= 0.0, "no lock on the stepped band");
            $display("  band %0d to %0d, locked after %0.1f ns", found_band, band, event_ns);
        end
        end_case();

        // a trim step in ACQUIRE, then a band retry that restores the start code
        begin_case("acquire_trim_restore");
        start(800.0, 0.5, 11.0);
        force dut.ctrl.inwin = window_edge;
        while (!dut.ctrl.trimmer.acquire_step && $realtime - case_start < LOCK_NS)
            @(posedge clk);
        window_blocked = 1'b1;
        found_band = band;
        $display("  trim %0d after a step in ACQUIRE at %0.1f ns", trim, $realtime - case_start);
        wait_for(CP_EN, 1'b0, 2.0 * LOCK_NS, event_ns);
        release dut.ctrl.inwin;
        window_blocked = 1'b0;
        @(negedge clk);
        $display("  band retry at %0.1f ns, band %0d to %0d, trim %0d", event_ns, found_band, band,
                 trim);
        check(trim_acquire == 1 && trim_min == 7'd60, "no single step in ACQUIRE");
        check(event_ns >= 0.0 && dut.ctrl.sequencer.retried, "no band retry");
        check(trim == 7'd64, $sformatf("trim %0d after the retry", trim));
        end_case();

        // static errors just outside the window, seen in it on one clock of three as jitter at
        // its edge would give: one trim step in ACQUIRE brings the loop into lock
        case_acquire_trim("acquire_trim_plus11", 11.0);
        case_acquire_trim("acquire_trim_minus11", -11.0);

        // a static error of +8.5 ps with 5 misses in every 64 samples while the error is beyond
        // 7 ps locks on the 12-of-16 rule, without a trim step in ACQUIRE
        begin_case("acquire_edge_misses");
        start(800.0, 0.5, 8.5);
        window_mask = 64'h0100_0400_1000_4010;
        force dut.ctrl.inwin = edge_inwin;
        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, $sformatf("no lock within %0.0f ns", LOCK_NS));
        $display("  locked after %0.1f ns with trim %0d after %0d steps in ACQUIRE, error %0.2f ps",
                 lock_ns, trim, trim_acquire, dut.phase_error_ps);
        check(trim_acquire == 0 && !dut.ctrl.sequencer.retried,
              "a trim step in ACQUIRE, or band retried");
        hold(4000.0);
        release dut.ctrl.inwin;
        check(locked && lock_drops == 0 && !lol_seen && trim_blind == 0, "lock not held");
        end_case();

        // scattered window misses, at most 2 in any 16 samples, leave the trim working
        begin_case("trim_scattered_misses");
        start(800.0, 0.5, 6.0);
        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, "no lock");
        window_mask = 64'h0100_0400_1000_4010;
        force dut.ctrl.inwin = window_forced;
        hold(TRIM_HOLD);
        release dut.ctrl.inwin;
        $display("  trim %0d after %0d steps and %0d undos, error %0.2f ps, %0.2f ps before the last step",
                 trim, trim_steps, trim_undos, dut.phase_error_ps, error_left);
        check(locked && lock_drops == 0 && !lol_seen, "lock lost");
        check(trim_blind == 0, "trim steps outside TRACK");
        check(last_step_ns < $realtime - 2000.0, "trim still moving 2 us before the end");
        check_trimmed(1'b1);
        end_case();

        // four misses in a row after the first step undo it, and the undone code stays a limit
        // through a loss of lock and the relock
        begin_case("trim_undo_limit");
        start(800.0, 0.5, 6.0);
        wait_for(LOCKED, 1'b1, LOCK_NS, lock_ns);
        check(lock_ns >= 0.0, "no lock");
        @(trim);
        window_mask = 64'h0000_0000_0000_000F;
        force dut.ctrl.inwin = window_forced;
        event_ns = $realtime;
        while (trim != 7'd64 && $realtime - event_ns < 1000.0)
            @(posedge clk);
        release dut.ctrl.inwin;
        check(trim == 7'd64, "step not undone");
        $display("  undone %0.1f ns after the step", $realtime - event_ns);
        hold(4000.0);
        window_mask = {4{16'b0000_0000_1111_1111}};
        force dut.ctrl.inwin = window_forced;
        case_start = $realtime;
        wait_for(LOL, 1'b1, 500.0, event_ns);
        release dut.ctrl.inwin;
        check(event_ns >= 0.0, "no loss of lock on 8 misses in 16");
        clear_watch();
        wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
        check(event_ns >= 0.0, "no relock");
        hold(6000.0);
        $display("  relocked after %0.1f ns, trim %0d to %0d, %0d steps and %0d undos, error %0.2f ps",
                 event_ns, trim_min, trim_max, trim_steps, trim_undos, dut.phase_error_ps);
        check(trim_undos == 1, $sformatf("%0d undos", trim_undos));
        check(trim == 7'd64 && trim_min == 7'd60 && trim_steps == 1,
              $sformatf("trim %0d, the undone code tried again", trim));
        check(locked && lock_drops == 0 && !lol && trim_blind == 0, "lock not held");
        end_case();

        // a written code is the start code that a failed calibration returns to
        begin_case("trim_write_start");
        start(800.0, 0.5, 0.0);
        check_lock(200.0, lock_ns);
        write_reg(TRIM, 8'h34);
        clear_trim_watch();
        hold(6000.0);
        $display("  code 52 written at 0 ps: trim %0d to %0d, ends at %0d with %0.2f ps", trim_min,
                 trim_max, trim, dut.phase_error_ps);
        check(trim_max <= 7'd68 && trim >= 7'd60 && locked && lock_drops == 0,
              $sformatf("trim %0d, at most %0d, from the written 52", trim, trim_max));
        dut.pd_offset_ps = 20.0;
        case_start = $realtime;
        wait_for(CAL_FAIL, 1'b1, FAIL_NS, event_ns);
        $display("  cal_fail %0.1f ns after a +20 ps error, trim %0d", event_ns, trim);
        check(event_ns >= 0.0 && trim == 7'd52, "no cal_fail, or the trim not back at 52");
        end_case();

        // reference absent from reset
        begin_case("ref_absent_reset");
        start(800.0, 0.5, 0.0);
        rst_n = 1'b0;
        dut.ref_present = 1'b0;
        #20 rst_n = 1'b1;
        case_start = $realtime;
        check_cal_fail(FAIL_NS);
        dut.ref_present = 1'b1;
        end_case();

        // reference removed while tracking, then back
        begin_case("ref_removed");
        start(800.0, 0.5, 0.0);
        check_lock(500.0, lock_ns);
        dut.ref_present = 1'b0;
        case_start = $realtime;
        wait_for(LOCKED, 1'b0, 500.0, event_ns);
        check(event_ns >= 0.0, "lock held without a reference");
        check(lol, "lol not raised");
        hold(1000.0);
        check(!cp_en, "pump on without a reference");
        check(!locked, "locked without a reference");
        dut.ref_present = 1'b1;
        case_start = $realtime;
        wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
        check(event_ns >= 0.0, "no relock after the reference came back");
        $display("  relocked after %0.1f ns", event_ns);
        check(!lol, "lol still raised after relock");
        end_case();

        // refdiv of unequal duty at every clock phase
        begin_case("refdiv_duty_phase");
        force dut.ctrl.refdiv = refdiv_forced;
        for (phase_step = 0; phase_step < 20; phase_step++) begin
            refdiv_high = (phase_step < 10) ? 8 : 24;
            clk_shift = 0.5;
            start(800.0, 0.5, 0.0);
            wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
            hold(200.0);
            check(event_ns >= 0.0 && locked && !lol_seen && !cal_fail_seen,
                  $sformatf("refdiv high for %0d of 32, clock moved %0.1f ns: lock %0.1f ns, lol %b, cal_fail %b",
                            refdiv_high, 0.5 * (phase_step % 10 + 1), event_ns, lol_seen,
                            cal_fail_seen));
        end
        release dut.ctrl.refdiv;
        end_case();

        // references outside 640 to 800 MHz, refused by the reference monitor
        begin_case("no_band_560");
        start(560.0, 0.5, 0.0);
        check_cal_fail(FAIL_NS);
        end_case();

        begin_case("no_band_900");
        start(900.0, 0.5, 0.0);
        check_cal_fail(FAIL_NS);
        end_case();

        // further outside the range
        begin_case("no_band_240");
        start(240.0, 0.5, 0.0);
        check_cal_fail(FAIL_NS);
        end_case();

        begin_case("no_band_1400");
        start(1400.0, 0.5, 0.0);
        check_cal_fail(FAIL_NS);
        end_case();

        // references 15 % beyond what band 31 at 0 V and band 0 at the supply reach
        begin_case("no_band_below");
        reach_mhz = 1.0e6 / dut.line_delay(5'd31, 0.0);
        $display("  band 31 reaches down to %0.1f MHz", reach_mhz);
        start(0.85 * reach_mhz, 0.5, 0.0);
        check_cal_fail(FAIL_NS);
        end_case();

        begin_case("no_band_above");
        reach_mhz = 1.0e6 / dut.line_delay(5'd0, dut.P_VDD);
        $display("  band 0 reaches up to %0.1f MHz", reach_mhz);
        start(1.15 * reach_mhz, 0.5, 0.0);
        check_cal_fail(FAIL_NS);
        end_case();

        // reset while locked
        begin_case("reset_in_lock");
        start(720.0, 0.5, 0.0);
        check_lock(200.0, lock_ns);
        write_reg(CTRL, 8'h01);
        write_reg(TRIM, 8'h03);
        #2.1 rst_n = 1'b0;
        #1;
        check(!locked && !lol && !cal_fail && !cp_en && !guard_en && preset && band == 5'd16
              && trim == 7'd64, "outputs not at their reset values");
        reg_addr = CTRL;
        #1 check(reg_rdata == 8'h0B, $sformatf("CTRL reads %h in reset", reg_rdata));
        reg_addr = STATUS;
        #1 check(reg_rdata == 8'h00, $sformatf("STATUS reads %h in reset", reg_rdata));
        reg_addr = TRIM;
        #1 check(reg_rdata == 8'h40, $sformatf("TRIM reads %h in reset", reg_rdata));
        repeat (10) @(posedge clk);
        #1.3 rst_n = 1'b1;
        case_start = $realtime;
        clear_watch();
        check_lock(200.0, lock_ns);
        end_case();

        // band override skips the search
        begin_case("band_override");
        start(720.0, 0.5, 0.0);
        check_lock(100.0, lock_ns);
        found_band = band;
        write_reg(CTRL, 8'h00);
        write_reg(BAND, 8'(found_band + 1));
        write_reg(CTRL, 8'h0F);
        case_start = $realtime;
        clear_watch();
        search_cycles = 0;
        band_stray = 1'b0;
        while (!locked && $realtime - case_start < LOCK_NS) begin
            @(posedge clk);
            if (dut.ctrl.state == 3'd2)
                search_cycles++;
            if (dut.ctrl.state > 3'd2 && band != 5'(found_band + 1))
                band_stray = 1'b1;
        end
        check(!band_stray, "band left the override");
        check(search_cycles <= 2, $sformatf("%0d cycles in SEARCH", search_cycles));
        check_lock(500.0, lock_ns);
        check(band == 5'(found_band + 1), $sformatf("band %0d, not the override", band));
        read_reg(BAND, value);
        check(value == 8'(found_band + 1), $sformatf("BAND reads %0d", value));
        write_reg(CTRL, 8'h0B);
        end_case();

        // misses of the window in lock
        begin_case("lol_window_misses");
        start(800.0, 0.5, 0.0);
        check_lock(200.0, lock_ns);
        window_mask = {4{16'b0000_0000_0111_1111}};
        force dut.ctrl.inwin = window_forced;
        hold(2000.0);
        check(locked && !lol_seen, "lock lost with 7 misses in 16");
        window_mask = {4{16'b0000_0000_1111_1111}};
        case_start = $realtime;
        wait_for(LOL, 1'b1, 500.0, event_ns);
        check(event_ns >= 0.0 && !locked, "lock held with 8 misses in 16");
        $display("  lol after %0.1f ns with 8 misses in 16", event_ns);
        release dut.ctrl.inwin;
        clear_watch();
        wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
        check(event_ns >= 0.0, "no relock");
        end_case();

        // A band spans about -22 % to +35 % of its mid-supply delay at the typical corner, so
        // the period step must leave that to lose lock
        begin_case("ref_step_lol");
        start(800.0, 0.5, 0.0);
        check_lock(200.0, lock_ns);
        dut.ref_period_ps = 1.0e6 / 790.0;
        hold(500.0);
        check(locked && !lol_seen, "lock lost on a 1.25 % step");
        dut.ref_period_ps = 1.0e6 / 520.0;
        case_start = $realtime;
        wait_for(LOL, 1'b1, 500.0, event_ns);
        check(event_ns >= 0.0, "no lol after the step to 520 MHz");
        $display("  lol after %0.1f ns, reference fault %b", event_ns, dut.ctrl.ref_fault);
        check(!locked, "locked after the step");
        clear_watch();
        hold(FAIL_NS);
        check(!locked_seen, "locked at 520 MHz");
        check(!cp_en && lol, "pump on or lol cleared at 520 MHz");
        dut.ref_period_ps = 1.0e6 / 720.0;
        case_start = $realtime;
        wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
        check(event_ns >= 0.0, "no relock at 720 MHz");
        $display("  relocked at 720 MHz after %0.1f ns on band %0d", event_ns, band);
        check(!lol, "lol still raised after relock");
        end_case();

        // A step from 800 to 640 MHz puts misses in the last samples of the fourth batch, which
        // still counts 12 or more of 16, and the last offset ends it on one good sample. The
        // synchroniser delays every sample by two clocks, so a step fewer than three samples
        // before the batch end is not seen before lock.
        begin_case("lock_step_batch_end");
        for (int early = 3; early <= 6; early++) begin
            start(800.0, 0.5, 0.0);
            wait (dut.ctrl.detector.batches == 3'd3 && dut.ctrl.detector.sample == 4'(15 - early));
            @(negedge clk);
            dut.ref_period_ps = 1.0e6 / 640.0;
            step_ns = $realtime;
            step_peak = 0.0;
            while (!dut.ctrl.detector.batch_end)
                @(negedge clk);
            batch_misses = 16 - dut.ctrl.detector.good_total;
            last_missed  = !dut.ctrl.detector.good;
            check(dut.ctrl.detector.batches == 3'd3 && batch_misses >= 1 && batch_misses <= 4,
                  $sformatf("step %0d samples early: the fourth batch has %0d misses", early,
                            batch_misses));
            @(posedge clk);
            @(negedge clk);
            check(!dut.ctrl.lock, $sformatf("step %0d samples early: lock on a batch with %0d misses",
                                            early, batch_misses));
            @(posedge clk);
            @(negedge clk);
            error_now = dut.phase_error_ps;
            check(!locked, $sformatf("step %0d samples early: locked raised with the error at %0.2f ps",
                                     early, error_now));
            $display("  step %0d samples early: batch with %0d misses, last %0s, error %0.2f ps a clock after its end",
                     early, batch_misses, last_missed ? "missed" : "good", error_now);
            case_start = step_ns;
            clear_watch();
            check_lock(1000.0, lock_ns);
            $display("  step %0d samples early: peak error %0.2f ps", early, step_peak);
            step_peak = -1.0;
        end
        end_case();

        // references that leave the range while tracking, within the reach of the band
        case_leave_range("leave_range_900", 800.0, 900.0);
        case_leave_range("leave_range_560", 640.0, 560.0);

        // without auto-relock the loop stays closed on its band after a loss
        begin_case("lol_hold");
        start(800.0, 0.5, 0.0);
        check_lock(200.0, lock_ns);
        found_band = band;
        write_reg(CTRL, 8'h09);
        window_mask = {4{16'b0000_0000_1111_1111}};
        force dut.ctrl.inwin = window_forced;
        case_start = $realtime;
        wait_for(LOL, 1'b1, 500.0, event_ns);
        check(event_ns >= 0.0, "no lol with 8 misses in 16");
        hold(1000.0);
        read_reg(STATUS, value);
        check(value == 8'h52, $sformatf("STATUS reads %h after the loss", value));
        check(cp_en && guard_en && band == 5'(found_band), "loop not held on its band");
        release dut.ctrl.inwin;
        case_start = $realtime;
        clear_watch();
        wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
        check(event_ns >= 0.0 && band == 5'(found_band), "no lock on the held band");
        $display("  locked again after %0.1f ns on band %0d", event_ns, band);
        check(!lol, "lol still raised in lock");
        write_reg(CTRL, 8'h0B);
        end_case();

        // references whose range windows alternate in and out must not restart calibration,
        // and lock once back in range. The first switches between 720 and 560 MHz at the end of
        // every window, the second is 615 MHz, where the windows read 41 or 42 cycles.
        begin_case("ref_edge_alternate");
        for (int part = 0; part < 2; part++) begin
            start(part == 0 ? 720.0 : 615.0, 0.5, 0.0);
            alternate_ref = (part == 0);
            clear_window_watch();
            hold(20000.0);
            alternate_ref = 1'b0;
            read_reg(STATUS, value);
            $display("  %0s: %0d windows in range, %0d out, %0d pairs in range, %0d calibrations, STATUS %b",
                     part == 0 ? "720 and 560 MHz" : "615 MHz", windows_in, windows_out,
                     windows_in_pairs, settle_entries, value);
            check(windows_in_pairs == 0 && windows_out + 1 >= windows_in
                  && windows_in > (part == 0 ? 40 : 2),
                  "windows do not alternate");
            check(settle_entries <= 1, $sformatf("%0d calibrations", settle_entries));
            check(cal_fail && value[3], "no reference fault in cal_fail");
            dut.ref_period_ps = 1.0e6 / 720.0;
            case_start = $realtime;
            wait_for(LOCKED, 1'b1, LOCK_NS, event_ns);
            check(event_ns >= 0.0, "no lock back at 720 MHz");
            $display("  locked after %0.1f ns at 720 MHz", event_ns);
        end
        end_case();

        // pump code at every band, through the override, and as every case before left it
        begin_case("pump_code_band");
        start(720.0, 0.5, 0.0);
        check_lock(100.0, lock_ns);
        write_reg(CTRL, 8'h00);
        for (int b = 0; b < 32; b++) begin
            write_reg(BAND, 8'(b));
            write_reg(CTRL, 8'h0F);
            repeat (40) @(posedge clk);
            read_reg(PUMP, value);
            check(band == 5'(b) && value == {4'd0, pump_expected[b]},
                  $sformatf("band %0d, PUMP reads %0d, not %0d", band, value, pump_expected[b]));
            write_reg(CTRL, 8'h00);
        end
        write_reg(CTRL, 8'h0B);
        for (int b = 2; b < 32; b++)
            check(pump_expected[b] <= pump_expected[b-1],
                  $sformatf("code rises from band %0d to %0d", b - 1, b));
        $display("  %0d clock cycles checked, %0d with a pump code off the table",
                 pump_checked, pump_misses);
        check(pump_misses == 0 && pump_checked > 50000, "pump code off its band");
        end_case();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run; the summary is then missing and the bench fails
    initial begin
        #(800000.0);
        $display("logic_tb: simulation time limit reached");
        $finish;
    end

endmodule
