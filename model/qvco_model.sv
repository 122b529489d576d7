// Quadrature VCO
`timescale 1ps/1fs

module qvco_model #(
    parameter integer MAX_POINTS = 64
) (
    input  wire       ready,
    input  real       vctrl,
    input  wire [3:0] band,
    input  real       freq_scale,
    input  wire       osc_dead,
    input  wire       q_leads,
    input  real       vwin_low_v,
    input  real       vwin_high_v,
    output real       freq_hz,
    output reg        order_iq,
    output reg        order_qi,
    output reg        vwin_low,
    output reg        vwin_high
);
    real curve_v [0:16*MAX_POINTS-1];
    real curve_f [0:16*MAX_POINTS-1];
    integer curve_points = 0;
    integer loaded [0:15];

    reg [3:0] band_used = 4'd0;
    integer failures = 0;
    reg scale_ok = 1'b1;
    integer i;

    initial begin
        freq_hz = 0.0;
        order_iq = 1'b0;
        order_qi = 1'b0;
        vwin_low = 1'b0;
        vwin_high = 1'b0;
        for (i = 0; i < 16; i = i + 1)
            loaded[i] = 0;
    end

    task add_point(input integer code, input real volts, input real hertz);
        integer k;
        if (code < 0 || code > 15)
            $fatal(1, "qvco_model: band %0d outside 0 to 15", code);
        if (loaded[code] >= MAX_POINTS)
            $fatal(1, "qvco_model: more than %0d points in band %0d", MAX_POINTS, code);
        k = code * MAX_POINTS + loaded[code];
        if (loaded[code] > 0 && volts <= curve_v[k-1])
            $fatal(1, "qvco_model: vctrl of band %0d must rise, %g after %g", code, volts, curve_v[k-1]);
        curve_v[k] = volts;
        curve_f[k] = hertz;
        loaded[code] = loaded[code] + 1;
    endtask

    // Check the curves once they are read
    task finish_curves(input integer expected);
        integer code;
        curve_points = expected;
        for (code = 0; code < 16; code = code + 1) begin
            if (loaded[code] != expected)
                $fatal(1, "qvco_model: band %0d has %0d curve points, not %0d", code, loaded[code], expected);
            if (curve_f[code * MAX_POINTS + expected - 1] <= curve_f[code * MAX_POINTS])
                $fatal(1, "qvco_model: the frequency of band %0d does not rise with vctrl", code);
        end
        if (curve_f[0] <= curve_f[15 * MAX_POINTS])
            $fatal(1, "qvco_model: band 0 must be the highest frequency");
    endtask

    // Straight piece of the present curve that holds vctrl
    real piece_low = 0.0;
    real piece_high = -1.0;
    real piece_offset = 0.0;
    real piece_slope = 0.0;

    // Find the piece of the curve under vctrl, held flat beyond the table's ends
    task retune;
        integer base, last, k;
        real slope;
        base = band_used * MAX_POINTS;
        last = curve_points - 1;
        if (osc_dead === 1'b1 || !(freq_scale > 0.0)) begin
            piece_low = -1.0e9;
            piece_high = 1.0e9;
            piece_offset = 0.0;
            piece_slope = 0.0;
        end else if (vctrl <= curve_v[base]) begin
            piece_low = -1.0e9;
            piece_high = curve_v[base];
            piece_offset = curve_f[base] * freq_scale;
            piece_slope = 0.0;
        end else if (vctrl >= curve_v[base + last]) begin
            piece_low = curve_v[base + last];
            piece_high = 1.0e9;
            piece_offset = curve_f[base + last] * freq_scale;
            piece_slope = 0.0;
        end else begin
            k = 0;
            while (k < last - 1 && vctrl > curve_v[base + k + 1])
                k = k + 1;
            slope = (curve_f[base + k + 1] - curve_f[base + k]) / (curve_v[base + k + 1] - curve_v[base + k]);
            piece_low = curve_v[base + k];
            piece_high = curve_v[base + k + 1];
            piece_slope = slope * freq_scale;
            piece_offset = (curve_f[base + k] - slope * curve_v[base + k]) * freq_scale;
        end
        freq_hz = piece_offset + piece_slope * vctrl;
    endtask

    // Follow the band and the hooks
    // An unknown band keeps the last known one, and the top model flags it.
    always @(band or freq_scale or osc_dead or q_leads or ready) if (ready) begin
        if (!$isunknown(band))
            band_used = band;

        if (scale_ok) begin
            assert (freq_scale > 0.0) else begin
                failures = failures + 1;
                $error("qvco_model: freq_scale %g is not positive at %.3f ns", freq_scale, $realtime / 1000.0);
            end
        end
        scale_ok = freq_scale > 0.0;

        // Hold the order latches while the oscillator is stopped
        if (osc_dead !== 1'b1) begin
            order_iq = q_leads === 1'b1;
            order_qi = q_leads !== 1'b1;
        end

        retune;
    end

    // Follow vctrl
    always @(vctrl) if (ready) begin
        if (vctrl < piece_low || vctrl > piece_high)
            retune;
        else
            freq_hz = piece_offset + piece_slope * vctrl;
        vwin_low = vctrl < vwin_low_v;
        vwin_high = vctrl > vwin_high_v;
    end
endmodule
