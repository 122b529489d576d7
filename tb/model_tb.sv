// Loop model testbench
`timescale 1ps/1fs

module model_tb;
    reg ref_clk = 1'b0;
    reg [3:0] band = 4'd0;
    reg hold = 1'b1;
    reg osc_dead = 1'b0;
    reg pump_dead = 1'b0;
    reg q_leads = 1'b0;
    reg locked_flag = 1'b0;
    real freq_scale = 1.0;
    wire clk_logic, clk_count, order_iq, order_qi, vwin_low, vwin_high;
    real vctrl;

    pll_model dut (
        .ref_clk(ref_clk), .band(band), .hold(hold), .clk_logic(clk_logic), .clk_count(clk_count),
        .order_iq(order_iq), .order_qi(order_qi), .vwin_low(vwin_low), .vwin_high(vwin_high),
        .vctrl(vctrl), .osc_dead(osc_dead), .pump_dead(pump_dead), .q_leads(q_leads),
        .freq_scale(freq_scale), .locked_flag(locked_flag));

    integer passed = 0;
    integer failed = 0;
    real period_ps = 5000.0;

    // Drive the reference at ref_hz
    initial begin
        wait (dut.ready);
        period_ps = 1.0e12 / dut.ref_hz;
        forever #(period_ps / 2.0) ref_clk = ~ref_clk;
    end

    // Record the feedback's offset from the reference at every feedback edge
    localparam integer HISTORY = 64;
    real last_ref_ps = 0.0;
    real offsets [0:HISTORY-1];
    integer fb_edges = 0;
    integer ref_edges = 0;
    integer count_edges = 0;

    always @(posedge ref_clk) begin
        last_ref_ps = $realtime;
        ref_edges = ref_edges + 1;
    end

    always @(posedge dut.fb_clk) begin : record
        real offset;
        offset = $realtime - last_ref_ps;
        if (offset > period_ps / 2.0)
            offset = offset - period_ps;
        offsets[fb_edges % HISTORY] = offset;
        fb_edges = fb_edges + 1;
    end

    always @(posedge clk_count)
        count_edges = count_edges + 1;

    task report(input string name, input reg ok, input string why);
        if (ok) begin
            passed = passed + 1;
            $display("case %s: PASS", name);
        end else begin
            failed = failed + 1;
            $display("case %s: FAIL (%s)", name, why);
        end
    endtask

    // Read a band's frequency from the model's curve
    function real curve(input integer code, input real volts);
        integer base, last, k;
        base = code * dut.qvco.MAX_POINTS;
        last = dut.curve_points - 1;
        if (volts <= dut.qvco.curve_v[base])
            curve = dut.qvco.curve_f[base];
        else if (volts >= dut.qvco.curve_v[base + last])
            curve = dut.qvco.curve_f[base + last];
        else begin
            k = 0;
            while (volts > dut.qvco.curve_v[base + k + 1])
                k = k + 1;
            curve = dut.qvco.curve_f[base + k] + (dut.qvco.curve_f[base + k + 1] - dut.qvco.curve_f[base + k])
                    * (volts - dut.qvco.curve_v[base + k]) / (dut.qvco.curve_v[base + k + 1] - dut.qvco.curve_v[base + k]);
        end
    endfunction

    // Find the control voltage that gives the target, by bisection
    function real control_for(input integer code, input real target);
        real low, high, middle;
        integer k;
        low = 0.0;
        high = dut.vdd_v;
        for (k = 0; k < 40; k = k + 1) begin
            middle = (low + high) / 2.0;
            if (curve(code, middle) < target)
                low = middle;
            else
                high = middle;
        end
        control_for = (low + high) / 2.0;
    endfunction

    // Wait for the next crossing of a level in one direction, at most limit_ps
    task wait_crossing(input real level, input reg rising, input real limit_ps, output real when_ps);
        real stop_ps;
        stop_ps = $realtime + limit_ps;
        when_ps = -1.0;
        while ($realtime < stop_ps && when_ps < 0.0) begin
            #(dut.step_ps);
            if (rising ? vctrl >= level : vctrl <= level)
                when_ps = $realtime;
        end
    endtask

    // Expect exactly one more assertion failure
    task expect_one(input string name, input integer failures_before);
        integer seen;
        seen = dut.assertion_failures() - failures_before;
        report(name, seen == 1, $sformatf("%0d assertion failures, expected 1", seen));
    endtask

    initial begin : cases
        real target, tau_ps, start_ps, t1_ps, t3_ps, measured_ps, expected_v, spread, slope, mean;
        real low, high, vctrl_before, settled_v, sum_x, sum_y, sum_xy, sum_xx, v1, v2;
        integer code, best, k, n, fb_start, ref_start, count_start, failures_before;

        wait (dut.ready);
        target = dut.ratio * dut.ref_hz;

        // Pick the band that passes the target nearest vmid
        best = 0;
        for (code = 1; code < 16; code = code + 1)
            if ((curve(code, dut.vmid_v) - target) ** 2 < (curve(best, dut.vmid_v) - target) ** 2)
                best = code;
        band = best;
        expected_v = control_for(best, target);
        $display("model_tb: band %0d, target %.4f GHz at vctrl %.4f V", best, target / 1e9, expected_v);

        // Hold from a cold start with C1 at 0 V
        tau_ps = (dut.r1_ohm + dut.r_hold_ohm) * dut.c1_f * 1e12;
        $display("model_tb: hold from C1 at 0 V, expected time constant %.3f us", tau_ps / 1e6);
        #1;
        dut.filter.preset(0.0, 0.0);
        hold = 1'b1;
        start_ps = $realtime;
        wait_crossing(dut.vmid_v * (1.0 - $exp(-1.0)), 1'b1, 4.0 * tau_ps, t1_ps);
        wait_crossing(dut.vmid_v * (1.0 - $exp(-3.0)), 1'b1, 8.0 * tau_ps, t3_ps);
        measured_ps = (t3_ps - t1_ps) / 2.0;
        $display("model_tb: hold time constant %.3f us", measured_ps / 1e6);
        report("hold_time_constant", t1_ps > 0.0 && t3_ps > 0.0 && measured_ps > 0.95 * tau_ps && measured_ps < 1.05 * tau_ps,
               $sformatf("%.3f us against %.3f us", measured_ps / 1e6, tau_ps / 1e6));
        #(start_ps + 10.0 * tau_ps - $realtime);
        report("hold_reaches_vmid", vctrl > dut.vmid_v - 0.002 && vctrl < dut.vmid_v + 0.002,
               $sformatf("vctrl %.4f V against vmid %.4f V", vctrl, dut.vmid_v));

        // Close the loop and lock
        $display("model_tb: releasing hold at %.3f us", $realtime / 1e6);
        hold = 1'b0;
        #(20.0e6);
        fb_start = fb_edges;
        ref_start = ref_edges;
        v1 = vctrl;
        #(2.0e6);
        v2 = vctrl;

        // Judge the last 40 feedback edges
        mean = 0.0;
        for (k = 0; k < 40; k = k + 1)
            mean = mean + offsets[(fb_edges - 1 - k) % HISTORY] / 40.0;
        spread = 0.0;
        sum_x = 0.0; sum_y = 0.0; sum_xy = 0.0; sum_xx = 0.0;
        for (k = 0; k < 40; k = k + 1) begin
            n = fb_edges - 40 + k;
            if ((offsets[n % HISTORY] - mean) ** 2 > spread ** 2)
                spread = offsets[n % HISTORY] - mean;
            sum_x = sum_x + k;
            sum_y = sum_y + offsets[n % HISTORY];
            sum_xy = sum_xy + k * offsets[n % HISTORY];
            sum_xx = sum_xx + k * k;
        end
        slope = (40.0 * sum_xy - sum_x * sum_y) / (40.0 * sum_xx - sum_x * sum_x);
        $display("model_tb: offset %.3f ps, spread %.3f ps, slope %.4f ps an edge, vctrl %.4f V, %0d feedback and %0d reference edges in 2 us",
                 mean, spread, slope, v2, fb_edges - fb_start, ref_edges - ref_start);
        report("lock_edges", (spread < 15.0 && spread > -15.0) && (slope < 0.1 && slope > -0.1),
               $sformatf("spread %.3f ps, slope %.4f ps", spread, slope));
        report("lock_ratio", fb_edges - fb_start == ref_edges - ref_start
               && dut.freq_hz / dut.ref_hz > dut.ratio - 0.001 && dut.freq_hz / dut.ref_hz < dut.ratio + 0.001,
               $sformatf("%0d feedback edges for %0d reference edges, %.5f VCO cycles a period",
                         fb_edges - fb_start, ref_edges - ref_start, dut.freq_hz / dut.ref_hz));
        report("lock_vctrl", v2 - v1 < 0.002 && v1 - v2 < 0.002 && v2 - expected_v < 0.005 && expected_v - v2 < 0.005,
               $sformatf("vctrl %.4f V then %.4f V, curve gives %.4f V", v1, v2, expected_v));
        report("order_flags", order_iq === 1'b0 && order_qi === 1'b1,
               $sformatf("order_iq %b, order_qi %b", order_iq, order_qi));
        report("no_assertion_in_lock", dut.assertion_failures() == 0,
               $sformatf("%0d assertion failures", dut.assertion_failures()));
        settled_v = v2;

        // Raise the frequency, which must lower vctrl
        freq_scale = 1.002;
        #(5.0e6);
        report("drift_sign", vctrl < settled_v - 0.005,
               $sformatf("vctrl %.4f V after a 0.2%% rise, %.4f V before", vctrl, settled_v));
        freq_scale = 1.0;
        #(5.0e6);

        // Try each hook
        q_leads = 1'b1;
        #(10.0e3);
        report("q_leads", order_iq === 1'b1 && order_qi === 1'b0,
               $sformatf("order_iq %b, order_qi %b", order_iq, order_qi));
        q_leads = 1'b0;
        osc_dead = 1'b1;
        #(10.0e3);
        count_start = count_edges;
        vctrl_before = vctrl;
        #(1.0e6);
        report("osc_dead", count_edges == count_start && vctrl > vctrl_before + 0.05,
               $sformatf("%0d count edges, vctrl %.4f V from %.4f V", count_edges - count_start, vctrl, vctrl_before));
        osc_dead = 1'b0;
        #(5.0e6);
        pump_dead = 1'b1;
        dut.filter.preset(settled_v + 0.05, settled_v + 0.05);
        #(1.0e6);
        report("pump_dead", vctrl > settled_v + 0.045,
               $sformatf("vctrl %.4f V, expected to stay near %.4f V", vctrl, settled_v + 0.05));
        pump_dead = 1'b0;
        #(5.0e6);

        // Plant faults
        $display("model_tb: planting faults, each must raise exactly one assertion");
        failures_before = dut.assertion_failures();
        dut.filter.preset(dut.vdd_v + 0.3, dut.vdd_v + 0.3);
        #(200.0e3);
        expect_one("planted_rail", failures_before);
        dut.filter.preset(settled_v, settled_v);
        #(2.0e6);

        failures_before = dut.assertion_failures();
        locked_flag = 1'b1;
        dut.filter.preset(0.2, 0.2);
        #(20.0e3);
        locked_flag = 1'b0;
        expect_one("planted_window", failures_before);
        dut.filter.preset(settled_v, settled_v);
        #(2.0e6);

        failures_before = dut.assertion_failures();
        band = 4'bx;
        #(20.0e3);
        band = best;
        expect_one("planted_band_unknown", failures_before);
        #(20.0e3);

        failures_before = dut.assertion_failures();
        hold = 1'bz;
        #(20.0e3);
        hold = 1'b0;
        expect_one("planted_hold_unknown", failures_before);
        #(2.0e6);

        failures_before = dut.assertion_failures();
        freq_scale = 1.05 * dut.div_fmax_hz / dut.freq_hz;
        #(20.0e3);
        freq_scale = 1.0;
        expect_one("planted_divider_speed", failures_before);
        #(2.0e6);

        $display("model_tb: %.1f us of loop time", $realtime / 1e6);
        if ($value$plusargs("passed=%d", n))
            passed = passed + n;
        if ($value$plusargs("failed=%d", n))
            failed = failed + n;
        $display("passed = %0d", passed);
        $display("failed = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end
endmodule
