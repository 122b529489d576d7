// Loop model
`timescale 1ps/1fs

module pll_model #(
    parameter real STEP_PS = 50.0
) (
    input  wire       ref_clk,
    input  wire [3:0] band,
    input  wire       hold,
    output wire       clk_logic,
    output wire       clk_count,
    output wire       order_iq,
    output wire       order_qi,
    output wire       vwin_low,
    output wire       vwin_high,
    output real       vctrl,

    // Testbench hooks
    input  wire       osc_dead,
    input  wire       pump_dead,
    input  wire       q_leads,
    input  real       freq_scale,

    // High while the logic reports lock, for the window assertion
    input  wire       locked_flag
);
    localparam integer KEYS = 19;

    // Loop parameters
    string corner;
    real vdd_v, ref_hz, r1_ohm, c1_f, c2_f, r3_ohm, c3_f, cnode_f, r_hold_ohm, vmid_v;
    real icp_a, div_delay_s, div_fmax_hz, vwin_low_v, vwin_high_v;
    integer ratio, pump_points, curve_points;
    real c3_total_f, vc1_start, vctrl_start, step_ps;
    reg ready = 1'b0;

    integer failures = 0;
    reg inputs_known = 1'b1;

    wire fb_clk;
    real charge, freq_hz;

    initial step_ps = STEP_PS;

    // Blocks
    pump_model pump (
        .ready(ready), .step_ps(step_ps), .ref_clk(ref_clk), .fb_clk(fb_clk),
        .hold(hold), .pump_dead(pump_dead), .charge(charge));

    filter_model filter (
        .ready(ready), .step_ps(step_ps), .vdd_v(vdd_v), .r1_ohm(r1_ohm), .c1_f(c1_f),
        .c2_f(c2_f), .r3_ohm(r3_ohm), .c3_f(c3_total_f), .r_hold_ohm(r_hold_ohm),
        .vmid_v(vmid_v), .vc1_start(vc1_start), .vctrl_start(vctrl_start), .hold(hold),
        .locked_flag(locked_flag), .charge(charge), .vctrl(vctrl));

    qvco_model qvco (
        .ready(ready), .vctrl(vctrl), .band(band), .freq_scale(freq_scale), .osc_dead(osc_dead),
        .q_leads(q_leads), .vwin_low_v(vwin_low_v), .vwin_high_v(vwin_high_v), .freq_hz(freq_hz),
        .order_iq(order_iq), .order_qi(order_qi), .vwin_low(vwin_low), .vwin_high(vwin_high));

    divider_model divider (
        .ready(ready), .step_ps(step_ps), .ratio(ratio), .delay_s(div_delay_s),
        .fmax_hz(div_fmax_hz), .freq_hz(freq_hz), .fb_clk(fb_clk));

    div2_model reference_divider (.clk_in(ref_clk), .clk_out(clk_logic));
    div2_model count_divider (.clk_in(fb_clk), .clk_out(clk_count));

    // Assertion failures of every block so far, for the testbench to print
    function integer assertion_failures;
        assertion_failures = failures + filter.failures + qvco.failures + divider.failures;
    endfunction

    // Check that band and hold are known after time 0, counting each excursion once
    task check_inputs;
        reg now_known;
        now_known = !($isunknown(band) || $isunknown(hold));
        if (inputs_known) begin
            assert (now_known) else begin
                failures = failures + 1;
                $error("pll_model: band %b or hold %b unknown at %.3f ns", band, hold, $realtime / 1000.0);
            end
        end
        inputs_known = now_known;
    endtask

    always @(band or hold or posedge ref_clk)
        if ($realtime > 0.0)
            check_inputs;

    initial #1 check_inputs;

    // Parameter file
    string key_names [0:KEYS-1];

    initial begin
        key_names[0] = "corner";       key_names[1] = "vdd_v";        key_names[2] = "ref_hz";
        key_names[3] = "ratio";        key_names[4] = "r1_ohm";       key_names[5] = "c1_f";
        key_names[6] = "c2_f";         key_names[7] = "r3_ohm";       key_names[8] = "c3_f";
        key_names[9] = "cnode_f";      key_names[10] = "r_hold_ohm";  key_names[11] = "vmid_v";
        key_names[12] = "icp_a";       key_names[13] = "div_delay_s"; key_names[14] = "div_fmax_hz";
        key_names[15] = "pump_points"; key_names[16] = "curve_points";
        key_names[17] = "vwin_low_v";  key_names[18] = "vwin_high_v";
    end

    function integer key_index(input string key);
        integer k;
        key_index = -1;
        for (k = 0; k < KEYS; k = k + 1)
            if (key == key_names[k])
                key_index = k;
    endfunction

    task read_parameters(input string path);
        integer fd, count, line_number, index, k, code, pump_seen, curve_seen;
        string line, key, text, extra;
        real value, first, second;
        reg [KEYS-1:0] seen;

        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "pll_model: cannot open the parameter file %s", path);
        seen = 0;
        line_number = 0;
        pump_seen = 0;
        curve_seen = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0)
                break;
            line_number = line_number + 1;

            // Drop the comment
            for (k = 0; k < line.len(); k = k + 1)
                if (line[k] == "#") begin
                    if (k > 0)
                        line = line.substr(0, k - 1);
                    else
                        line = "";
                    break;
                end
            key = "";
            if ($sscanf(line, "%s", key) < 1 || key.len() == 0)
                continue;

            // Read a table line
            if (key == "pump") begin
                if (!seen[15] || pump_seen >= pump_points)
                    $fatal(1, "%s:%0d: pump line outside the pump_points count", path, line_number);
                if ($sscanf(line, "%s %g %g %s", key, first, second, extra) != 3)
                    $fatal(1, "%s:%0d: garbled pump line: %s", path, line_number, line);
                pump.add_point(first, second);
                pump_seen = pump_seen + 1;
                continue;
            end
            if (key == "curve") begin
                if (!seen[16] || curve_seen >= 16 * curve_points)
                    $fatal(1, "%s:%0d: curve line outside the curve_points count", path, line_number);
                if ($sscanf(line, "%s %d %g %g %s", key, code, first, second, extra) != 4)
                    $fatal(1, "%s:%0d: garbled curve line: %s", path, line_number, line);
                if (second <= 0.0)
                    $fatal(1, "%s:%0d: curve frequency must be positive", path, line_number);
                qvco.add_point(code, first, second);
                curve_seen = curve_seen + 1;
                continue;
            end

            // Read a scalar line
            index = key_index(key);
            if (index < 0) begin
                if ($sscanf(line, "%s %g %s", key, value, extra) != 2)
                    $fatal(1, "%s:%0d: garbled line: %s", path, line_number, line);
                $display("pll_model: %s:%0d: %s is not used", path, line_number, key);
                continue;
            end
            if (seen[index])
                $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
            seen[index] = 1'b1;
            if (index == 0) begin
                if ($sscanf(line, "%s %s %s", key, text, extra) != 2)
                    $fatal(1, "%s:%0d: garbled line: %s", path, line_number, line);
                corner = text;
                continue;
            end
            if ($sscanf(line, "%s %g %s", key, value, extra) != 2)
                $fatal(1, "%s:%0d: garbled line: %s", path, line_number, line);
            if (!(value > 0.0))
                $fatal(1, "%s:%0d: %s must be positive", path, line_number, key);
            if ((index == 3 || index == 15 || index == 16) && value != $rtoi(value))
                $fatal(1, "%s:%0d: %s must be a whole number", path, line_number, key);
            case (index)
                1:  vdd_v = value;
                2:  ref_hz = value;
                3:  ratio = $rtoi(value);
                4:  r1_ohm = value;
                5:  c1_f = value;
                6:  c2_f = value;
                7:  r3_ohm = value;
                8:  c3_f = value;
                9:  cnode_f = value;
                10: r_hold_ohm = value;
                11: vmid_v = value;
                12: icp_a = value;
                13: div_delay_s = value;
                14: div_fmax_hz = value;
                15: pump_points = $rtoi(value);
                16: curve_points = $rtoi(value);
                17: vwin_low_v = value;
                18: vwin_high_v = value;
            endcase
        end
        $fclose(fd);

        // Check what was read
        for (k = 0; k < KEYS; k = k + 1)
            if (!seen[k])
                $fatal(1, "%s: missing key %s", path, key_names[k]);
        if (pump_seen != pump_points)
            $fatal(1, "%s: %0d pump lines, not %0d", path, pump_seen, pump_points);
        if (curve_seen != 16 * curve_points)
            $fatal(1, "%s: %0d curve lines, not %0d", path, curve_seen, 16 * curve_points);
        if (pump_points < 2 || curve_points < 2)
            $fatal(1, "%s: a table needs at least two points", path);
        if (ratio % 2 != 0)
            $fatal(1, "%s: ratio %0d is odd", path, ratio);
        if (vmid_v >= vdd_v || vwin_low_v >= vwin_high_v || vwin_high_v >= vdd_v)
            $fatal(1, "%s: vmid_v, vwin_low_v and vwin_high_v must lie in order inside vdd_v", path);
        if (pump.table_charge(pump.offset_s[0]) >= 0.0 || pump.table_charge(pump.offset_s[pump_points-1]) <= 0.0)
            $fatal(1, "%s: pump charge must be negative at the earliest offset and positive at the latest", path);
        qvco.finish_curves(curve_points);
    endtask

    // Read the parameters and the start voltages at time 0
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path))
            $fatal(1, "pll_model: no +params=FILE given");
        read_parameters(path);
        c3_total_f = c3_f + cnode_f;
        if (!$value$plusargs("vc1=%g", vc1_start))
            vc1_start = vmid_v;
        if (!$value$plusargs("vctrl0=%g", vctrl_start))
            vctrl_start = vc1_start;
        $display("pll_model: %s, corner %s, pump gain at zero %.0f uA (icp_a %.0f uA), C1 from %.3f V, vctrl from %.3f V",
                 path, corner, pump.gain_at_zero() * 1e6, icp_a * 1e6, vc1_start, vctrl_start);
        ready = 1'b1;
    end
endmodule
