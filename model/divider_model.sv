// Feedback divider
`timescale 1ps/1fs

module divider_model (
    input  wire    ready,
    input  real    step_ps,
    input  integer ratio,
    input  real    delay_s,
    input  real    fmax_hz,
    input  real    freq_hz,
    output reg     fb_clk
);
    real phase = 0.0;
    integer failures = 0;
    reg speed_ok = 1'b1;
    real step_s, half;

    initial fb_clk = 1'b0;

    // Step the VCO phase and place each feedback edge inside its step
    // Above fmax_hz the model keeps dividing and the failed assertion marks the run,
    // because nothing is known of how the real chain fails there.
    task advance;
        real start, crossing_ps;
        start = phase;
        phase = phase + freq_hz * step_s;
        if (start < half && phase >= half) begin
            crossing_ps = (half - start) / (freq_hz * 1e-12);
            fb_clk <= #(crossing_ps + delay_s * 1e12) 1'b0;
        end
        if (phase >= ratio) begin
            crossing_ps = (ratio - start) / (freq_hz * 1e-12);
            fb_clk <= #(crossing_ps + delay_s * 1e12) 1'b1;
            phase = phase - ratio;
        end

        if (freq_hz > fmax_hz || !speed_ok) begin
            if (speed_ok) begin
                assert (freq_hz <= fmax_hz) else begin
                    failures = failures + 1;
                    $error("divider_model: input at %.4f GHz above the highest %.4f GHz at %.3f ns",
                           freq_hz / 1e9, fmax_hz / 1e9, $realtime / 1000.0);
                end
            end
            speed_ok = freq_hz <= fmax_hz;
        end
    endtask

    initial begin
        wait (ready);
        step_s = step_ps * 1e-12;
        half = ratio / 2.0;
        forever begin
            #(step_ps);
            advance;
        end
    end
endmodule
