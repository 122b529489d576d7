// Logic testbench around the loop model

`timescale 1ps/1fs

module logic_tb;

    localparam real REF_HALF_PS = 2500.0;
    // Step the model at 250 ps, not its default 25 ps, to keep the bench within its
    // CPU budget. The typical lock case chose the same code and locked at the same time
    // with the same vctrl at 25 ps.
    localparam real STEP_PS = 250.0;
    localparam real US = 1.0e6;
    localparam real PUMP_DEAD_OFFSET_HZ = 20.0e6;
    // The watchdog's bound: the last heartbeat change up to 25 ns before the last reference
    // edge, three count cycles to pass the synchroniser and six quiet cycles, at the
    // slowest count clock of 93 MHz: 25 + 9 x 10.75 = 122 ns, 25 reference periods
    localparam real REF_STOP_LIMIT_NS = 125.0;

    localparam logic [7:0] CONTROL      = 8'h00;
    localparam logic [7:0] STATUS       = 8'h01;
    localparam logic [7:0] HOLD_WAIT    = 8'h06;

    localparam int STATE_FAIL     = 6;
    localparam int CAUSE_REACH    = 1;
    localparam int CAUSE_WINDOW   = 2;
    localparam int CAUSE_RESTARTS = 3;
    localparam int CAUSE_LOCK     = 4;

    // Stimulus
    logic        ref_clk = 1'b0;
    logic        rst_n;
    logic [7:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic        write = 1'b0;
    logic        osc_dead = 1'b0;
    logic        pump_dead = 1'b0;
    logic        q_leads = 1'b0;
    logic        ref_stopped = 1'b0;
    real         freq_scale = 1.0;

    wire         clk_logic;
    wire         clk_count;
    wire         order_iq;
    wire         order_qi;
    wire         vwin_low;
    wire         vwin_high;
    wire  [15:0] rdata;
    wire  [3:0]  band;
    wire         hold;
    wire         lock;
    wire         cal_fail;
    wire         lost;
    real         vctrl;

    // Case settings from the runner
    string  case_name = "";
    string  label = "";
    real    scale_start = 1.0;
    real    vdd = 1.2;
    real    drift = -0.0041;
    real    ramp_us = 100.0;
    integer code_low = 0;
    integer code_high = 15;
    integer expect_code = -1;

    // Results
    integer failures = 0;
    string  reasons = "";
    real    release_ps = 0.0;
    real    first_lock_ps = -1.0;
    real    last_lock_ps = -1.0;
    integer lock_rises = 0;
    integer band_steps = 0;
    logic   window_flagged = 1'b0;
    logic   model_checked = 1'b0;

    // The reference holds its level while stopped
    always #(REF_HALF_PS) if (!ref_stopped) ref_clk = ~ref_clk;

    real last_ref_ps = 0.0;
    always @(posedge ref_clk) last_ref_ps = $realtime;

    // Assert reset at time 0 as an edge, so that every flop sees it
    initial rst_n = 1'b0;

    pll_model #(.STEP_PS(STEP_PS)) model (
        .ref_clk     (ref_clk),
        .band        (band),
        .hold        (hold),
        .clk_logic   (clk_logic),
        .clk_count   (clk_count),
        .order_iq    (order_iq),
        .order_qi    (order_qi),
        .vwin_low    (vwin_low),
        .vwin_high   (vwin_high),
        .vctrl       (vctrl),
        .osc_dead    (osc_dead),
        .pump_dead   (pump_dead),
        .q_leads     (q_leads),
        .freq_scale  (freq_scale),
        .locked_flag (lock)
    );

    pll_ctrl dut (
        .clk_logic (clk_logic),
        .clk_count (clk_count),
        .rst_n     (rst_n),
        .order_iq  (order_iq),
        .order_qi  (order_qi),
        .vwin_low  (vwin_low),
        .vwin_high (vwin_high),
        .addr      (addr),
        .wdata     (wdata),
        .write     (write),
        .st_clk    (1'b0),
        .st_i      (1'b0),
        .st_q      (1'b0),
        .rdata     (rdata),
        .band      (band),
        .hold      (hold),
        .lock      (lock),
        .cal_fail  (cal_fail),
        .lost      (lost),
        .st_en     (),
        .st_swap_iq(),
        .st_swap_pn(),
        .st_ring_set(),
        .st_ratio  ()
    );

    // Watch lock, band steps and the window flags
    always @(posedge lock) begin
        lock_rises = lock_rises + 1;
        last_lock_ps = $realtime;
        if (first_lock_ps < 0.0) first_lock_ps = $realtime;
        $display("  %8.2f us  lock", $realtime / US);
    end

    always @(negedge lock)
        if ($realtime > 0.0) $display("  %8.2f us  lock dropped", $realtime / US);

    always @(posedge cal_fail)
        $display("  %8.2f us  cal_fail, cause %0d", $realtime / US, dut.fail_cause);

    always @(posedge lost)
        $display("  %8.2f us  lost", $realtime / US);

    always @(band)
        if (hold === 1'b0) begin
            band_steps = band_steps + 1;
            $display("  %8.2f us  band stepped to %0d", $realtime / US, band);
        end

    always @(negedge hold)
        $display("  %8.2f us  loop closed on band %0d", $realtime / US, band);

    always @(posedge vwin_low or posedge vwin_high)
        if (lock === 1'b1) window_flagged = 1'b1;

    `include "bench_tasks.svh"

    // Reset the logic and note the release
    task automatic apply_reset;
        rst_n = 1'b0;
        #(200000.0);
        rst_n = 1'b1;
        release_ps = $realtime;
    endtask

    // Wait for lock or cal_fail, at most the given time
    task automatic wait_lock_or_fail(input real limit_us);
        real deadline;
        deadline = $realtime + limit_us * US;
        while (lock !== 1'b1 && cal_fail !== 1'b1 && $realtime < deadline) #(100000.0);
    endtask

    task automatic wait_fail(input real limit_us);
        real deadline;
        deadline = $realtime + limit_us * US;
        while (cal_fail !== 1'b1 && $realtime < deadline) #(100000.0);
    endtask

    task automatic wait_us(input real time_us);
        #(time_us * US);
    endtask

    function automatic bit in_window(input real volts);
        in_window = volts >= 0.35 && volts <= vdd - 0.35;
    endfunction

    // Lock, then judge the model's assertions up to the fault that follows only, since the
    // fault takes vctrl out of the matched window before the logic can see it
    task automatic lock_before_fault;
        apply_reset;
        wait_lock_or_fail(400.0);
        check(lock === 1'b1, "no lock before the fault");
        wait_us(5.0);
        check(model.assertion_failures() == 0,
              $sformatf("%0d model assertions failed before the fault", model.assertion_failures()));
        model_checked = 1'b1;
    endtask

    // Wait for the band search to start, then 3 us into it
    task automatic wait_search_running;
        integer polls;
        polls = 0;
        while (dut.state_code != 3 && polls < 400) begin
            wait_us(0.1);
            polls = polls + 1;
        end
        wait_us(3.0);
        check(dut.state_code == 3 && hold === 1'b1, "search not running 3 us after it started");
    endtask

    // Calibrate and lock
    task automatic run_lock;
        apply_reset;
        wait_lock_or_fail(400.0);
        check(lock === 1'b1, "no lock within 400 us");
        check(cal_fail === 1'b0, "cal_fail set");
        wait_us(30.0);
        check(lock === 1'b1 && lock_rises == 1, "lock not held for 30 us");
        check(lost === 1'b0, "loss flagged while locked");
        check(band >= code_low && band <= code_high,
              $sformatf("code %0d outside %0d to %0d", band, code_low, code_high));
        if (expect_code >= 0)
            check(band == expect_code, $sformatf("code %0d, not the %0d chosen from vmid", band, expect_code));
        check(in_window(vctrl), $sformatf("vctrl %.3f V outside the matched window", vctrl));
        $display("  code %0d, vctrl %.3f V, lock after %.1f us", band, vctrl,
                 (first_lock_ps - release_ps) / US);
    endtask

    // Cold start figures for the model bench
    task automatic run_cold_start;
        apply_reset;
        wait_lock_or_fail(400.0);
        if (lock === 1'b1) wait_us(30.0);
        $display("code = %0d", dut.chosen);
        $display("vctrl_settled_v = %.4f", vctrl);
        $display("lock_time_us = %.2f", first_lock_ps < 0.0 ? -1.0 : (first_lock_ps - release_ps) / US);
        $display("locked = %0d", lock === 1'b1);
        $display("cal_fail = %0d", cal_fail === 1'b1);
        $display("lost = %0d", lost === 1'b1);
    endtask

    // No band reaches the target
    task automatic run_out_of_range;
        freq_scale = scale_start;
        apply_reset;
        wait_fail(200.0);
        check(cal_fail === 1'b1, "no cal_fail within 200 us");
        check(dut.fail_cause == CAUSE_REACH, $sformatf("cause %0d, not the pump's reach", dut.fail_cause));
        check(lock_rises == 0, "lock claimed");
        check(hold === 1'b1, "loop left closed");
        wait_us(10.0);
        check(dut.state_code == STATE_FAIL && lock_rises == 0, "sequencer left the failed state");
        $display("  search ended on code %0d", band);
    endtask

    // Oscillator stopped from the start
    task automatic run_osc_dead;
        logic [15:0] data;
        osc_dead = 1'b1;
        apply_reset;
        wait_fail(100.0);
        check(cal_fail === 1'b1, "no cal_fail within 100 us");
        check(dut.fail_cause == CAUSE_WINDOW, $sformatf("cause %0d, not the window time-out", dut.fail_cause));
        check(hold === 1'b1 && lock_rises == 0, "loop closed or lock claimed");

        // Show the registers still answer
        read_register(STATUS, data);
        check(data[14:12] == STATE_FAIL && data[1], $sformatf("status %h does not show the failed state", data));
        write_register(HOLD_WAIT, 16'd1300);
        read_register(HOLD_WAIT, data);
        check(data == 16'd1300, $sformatf("hold wait reads %0d after writing 1300", data));

        // Start the oscillator and restart from the register
        osc_dead = 1'b0;
        write_register(CONTROL, 16'h0107);
        wait_us(0.1);
        check(cal_fail === 1'b0, "cal_fail not cleared by the start");
        wait_lock_or_fail(400.0);
        check(lock === 1'b1 && cal_fail === 1'b0, "no lock after the restart");
    endtask

    // Pump lost after lock with the oscillator 20 MHz off
    task automatic run_pump_dead;
        real fault_ps;
        apply_reset;
        wait_lock_or_fail(400.0);
        check(lock === 1'b1, "no lock before the fault");
        wait_us(10.0);
        write_register(CONTROL, 16'h0005);
        fault_ps = $realtime;
        pump_dead = 1'b1;
        freq_scale = freq_scale * (1.0 + PUMP_DEAD_OFFSET_HZ / 6.4e9);
        $display("  %8.2f us  pump dead, oscillator 20 MHz fast", $realtime / US);
        wait_us(30.0);
        check(lost === 1'b1, "loss not flagged within 30 us");
        wait_fail(150.0);
        check(last_lock_ps < fault_ps, "lock claimed after the fault");
        check(lock === 1'b0, "lock still asserted");
        check(cal_fail === 1'b1 && dut.fail_cause == CAUSE_LOCK, "no lock time-out");
    endtask

    // Oscillator stopped while locked
    task automatic run_osc_dead_locked;
        real fault_ps;
        // With no feedback the pump drives vctrl past the matched window within
        // nanoseconds, while lock is judged on whole windows, so the model's lock window
        // assertion is bound to fire before the loss is seen.
        lock_before_fault;
        fault_ps = $realtime;
        osc_dead = 1'b1;
        $display("  %8.2f us  oscillator stopped", $realtime / US);
        wait_us(6.0);
        check(lost === 1'b1 && lock === 1'b0, "loss not flagged within two windows");
        wait_fail(100.0);
        check(cal_fail === 1'b1 && dut.fail_cause == CAUSE_WINDOW, "no window time-out");
        check(hold === 1'b1 && last_lock_ps < fault_ps, "loop closed or lock claimed after the fault");
    endtask

    // Reset asserted in the middle of the search
    task automatic run_reset_mid_search;
        apply_reset;

        // Reset a few windows into the search
        wait_search_running;
        $display("  %8.2f us  reset during the search, band %0d", $realtime / US, band);
        rst_n = 1'b0;
        #(1000.0);
        check(hold === 1'b1 && band == 4'd8 && dut.state_code == 0, "outputs not at their reset values");
        #(199000.0);
        rst_n = 1'b1;
        release_ps = $realtime;
        wait_lock_or_fail(400.0);
        check(lock === 1'b1 && cal_fail === 1'b0 && lost === 1'b0, "no clean lock after the reset");
        check(band >= code_low && band <= code_high,
              $sformatf("code %0d outside %0d to %0d", band, code_low, code_high));
        check(in_window(vctrl), $sformatf("vctrl %.3f V outside the matched window", vctrl));
    endtask

    // Lock, then ramp freq_scale by drift over ramp_us, optionally holding lock throughout
    task automatic lock_and_drift(input bit hold_lock, output integer code_before);
        integer step;
        freq_scale = scale_start;
        apply_reset;
        wait_lock_or_fail(400.0);
        check(lock === 1'b1, "no lock before the drift");
        wait_us(5.0);
        code_before = band;
        $display("  %8.2f us  ramp freq_scale by %.2f%% over %.0f us from vctrl %.3f V", $realtime / US,
                 100.0 * drift, ramp_us, vctrl);
        for (step = 1; step <= 200; step = step + 1) begin
            wait_us(ramp_us / 200.0);
            freq_scale = scale_start * (1.0 + drift * step / 200.0);
            if (hold_lock) check(lock === 1'b1 && lost === 1'b0, "lock dropped during the drift");
        end
    endtask

    // Drift far enough to leave the window while locked
    task automatic run_drift;
        integer code_before;
        lock_and_drift(1'b0, code_before);
        wait_lock_or_fail(100.0);
        wait_us(30.0);
        check(window_flagged, "vwin never flagged while locked");
        check(band_steps == 1, $sformatf("%0d band steps, not one", band_steps));
        check(drift < 0.0 ? band == code_before - 1 : band == code_before + 1, "band stepped the wrong way");
        check(lock === 1'b1 && lost === 1'b0 && cal_fail === 1'b0, "not locked again without loss");
        check(in_window(vctrl), $sformatf("settled vctrl %.3f V outside the matched window", vctrl));
        $display("  band %0d to %0d, settled vctrl %.3f V", code_before, band, vctrl);
    endtask

    // Drift by the QVCO's own shift over the temperature range while locked
    task automatic run_drift_hold;
        integer code_before;
        lock_and_drift(1'b1, code_before);
        wait_us(30.0);
        check(lock === 1'b1 && lost === 1'b0 && cal_fail === 1'b0, "not locked after the drift");
        check(band == code_before, "band changed under the QVCO's own drift");
        check(in_window(vctrl), $sformatf("settled vctrl %.3f V outside the matched window", vctrl));
        $display("  band %0d held, settled vctrl %.3f V", band, vctrl);
    endtask

    // Lose lock after every lock until the restarts run out
    task automatic run_repeated_loss;
        integer kick;
        apply_reset;
        for (kick = 0; kick < 4; kick = kick + 1) begin
            wait_lock_or_fail(400.0);
            check(lock === 1'b1, $sformatf("no lock before kick %0d", kick + 1));
            if (lock !== 1'b1) break;
            wait_us(5.0);

            // Stop the pump for a while and move the oscillator by 1%
            pump_dead = 1'b1;
            freq_scale = freq_scale * (kick % 2 == 0 ? 1.01 : 0.99);
            $display("  %8.2f us  kick %0d, pump stopped, freq_scale %.4f", $realtime / US, kick + 1, freq_scale);
            wait_us(8.0);
            pump_dead = 1'b0;
        end
        wait_fail(100.0);
        check(cal_fail === 1'b1 && dut.fail_cause == CAUSE_RESTARTS, "no cal_fail after three restarts");
        check(lost === 1'b1 && lock === 1'b0 && hold === 1'b1, "flags or hold wrong at the end");
        check(lock_rises == 4, $sformatf("%0d locks, not four", lock_rises));
        wait_us(20.0);
        check(lock === 1'b0 && lock_rises == 4, "lock claimed after cal_fail");
    endtask

    // Q leading I
    task automatic run_q_leads;
        logic [15:0] data;
        q_leads = 1'b1;
        apply_reset;
        wait_fail(800.0);
        check(lock_rises == 0, "lock claimed with Q leading");
        check(cal_fail === 1'b1, "no cal_fail within 800 us");
        read_register(STATUS, data);
        check(data[3], "order fault not flagged");
    endtask

    // Stop the reference, and give the times from its last rising edge to lock low and to
    // lost high, at most the given time
    task automatic stop_reference(input real limit_ns, output real lock_low_ns, output real lost_high_ns);
        real stop_ps;
        ref_stopped = 1'b1;
        stop_ps = $realtime;
        lock_low_ns = -1.0;
        lost_high_ns = -1.0;
        while ((lock_low_ns < 0.0 || lost_high_ns < 0.0) && $realtime < stop_ps + limit_ns * 1000.0) begin
            #(100.0);
            if (lock_low_ns < 0.0 && lock !== 1'b1) lock_low_ns = ($realtime - last_ref_ps) / 1000.0;
            if (lost_high_ns < 0.0 && lost === 1'b1) lost_high_ns = ($realtime - last_ref_ps) / 1000.0;
        end
        $display("  %8.2f us  reference stopped after its edge at %.3f us", stop_ps / US, last_ref_ps / US);
    endtask

    // Hold the reference stopped for the given time, with lock low and lost high throughout
    task automatic hold_reference_stopped(input real time_us);
        integer step;
        for (step = 0; step < 100; step = step + 1) begin
            wait_us(time_us / 100.0);
            check(lock === 1'b0 && lost === 1'b1, "lock high or lost low while the reference is stopped");
        end
        ref_stopped = 1'b0;
        $display("  %8.2f us  reference back", $realtime / US);
    endtask

    // The reference stops while locked and comes back
    task automatic run_ref_stop_locked;
        real lock_low_ns, lost_high_ns, back_ps;
        logic [15:0] data;
        // With no reference edge the pump's down pulse stays open and pulls vctrl past
        // the matched window at once, before the watchdog takes lock low.
        lock_before_fault;
        stop_reference(1000.0, lock_low_ns, lost_high_ns);
        $display("  lock low %.1f ns and lost high %.1f ns after the last reference edge", lock_low_ns, lost_high_ns);
        check(lock_low_ns >= 0.0 && lock_low_ns <= REF_STOP_LIMIT_NS,
              $sformatf("lock low %.1f ns after the last reference edge, not within %.0f", lock_low_ns, REF_STOP_LIMIT_NS));
        check(lost_high_ns >= 0.0 && lost_high_ns <= REF_STOP_LIMIT_NS,
              $sformatf("lost high %.1f ns after the last reference edge, not within %.0f", lost_high_ns, REF_STOP_LIMIT_NS));
        hold_reference_stopped(20.0);
        back_ps = $realtime;
        last_lock_ps = -1.0;
        wait_lock_or_fail(400.0);
        check(lock === 1'b1 && cal_fail === 1'b0, "no lock after the reference came back");
        check(last_lock_ps > back_ps, "lock claimed before the reference came back");
        check(band >= code_low && band <= code_high,
              $sformatf("code %0d outside %0d to %0d", band, code_low, code_high));
        read_register(STATUS, data);
        check(data[2], $sformatf("status %h does not keep lost", data));
        $display("  relocked on code %0d %.1f us after the reference came back", band, (last_lock_ps - back_ps) / US);
    endtask

    // The reference stops during the band search and comes back
    task automatic run_ref_stop_search;
        real lock_low_ns, lost_high_ns;
        integer polls;
        apply_reset;
        wait_search_running;
        stop_reference(1000.0, lock_low_ns, lost_high_ns);
        $display("  lost high %.1f ns after the last reference edge", lost_high_ns);
        check(lost_high_ns >= 0.0 && lost_high_ns <= REF_STOP_LIMIT_NS,
              $sformatf("lost high %.1f ns after the last reference edge, not within %.0f", lost_high_ns, REF_STOP_LIMIT_NS));
        hold_reference_stopped(10.0);

        // The search starts again from vmid
        polls = 0;
        while (dut.state_code != 2 && polls < 100) begin
            #(10000.0);
            polls = polls + 1;
        end
        check(dut.state_code == 2 && hold === 1'b1, "search not started again from the settling wait");
        wait_lock_or_fail(400.0);
        check(lock === 1'b1 && cal_fail === 1'b0, "no lock after the reference came back");
        check(lock_rises == 1, $sformatf("%0d locks, not one", lock_rises));
        check(band >= code_low && band <= code_high,
              $sformatf("code %0d outside %0d to %0d", band, code_low, code_high));
        check(in_window(vctrl), $sformatf("vctrl %.3f V outside the matched window", vctrl));
    endtask

    // Pick the case and run it
    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME given");
        label = case_name;
        void'($value$plusargs("name=%s", label));
        void'($value$plusargs("scale=%g", scale_start));
        void'($value$plusargs("vdd=%g", vdd));
        void'($value$plusargs("drift=%g", drift));
        void'($value$plusargs("ramp_us=%g", ramp_us));
        void'($value$plusargs("code_low=%d", code_low));
        void'($value$plusargs("code_high=%d", code_high));
        void'($value$plusargs("expect_code=%d", expect_code));
        freq_scale = scale_start;

        if (case_name == "lock") run_lock;
        else if (case_name == "cold_start") run_cold_start;
        else if (case_name == "out_of_range") run_out_of_range;
        else if (case_name == "osc_dead") run_osc_dead;
        else if (case_name == "pump_dead") run_pump_dead;
        else if (case_name == "osc_dead_locked") run_osc_dead_locked;
        else if (case_name == "reset_search") run_reset_mid_search;
        else if (case_name == "drift") run_drift;
        else if (case_name == "drift_hold") run_drift_hold;
        else if (case_name == "repeated_loss") run_repeated_loss;
        else if (case_name == "q_leads") run_q_leads;
        else if (case_name == "ref_stop_locked") run_ref_stop_locked;
        else if (case_name == "ref_stop_search") run_ref_stop_search;
        else $fatal(1, "logic_tb: unknown case %s", case_name);

        if (case_name != "cold_start") begin
            if (!model_checked) check(model.assertion_failures() == 0,
                  $sformatf("%0d model assertions failed", model.assertion_failures()));
            if (failures == 0) $display("case %s: PASS", label);
            else $display("case %s: FAIL (%s)", label, reasons);
        end
        $finish;
    end

endmodule
