// Detector and charge pump
`timescale 1ps/1fs

module pump_model #(
    parameter integer MAX_POINTS = 256
) (
    input  wire ready,
    input  real step_ps,
    input  wire ref_clk,
    input  wire fb_clk,
    input  wire hold,
    input  wire pump_dead,
    output real charge
);
    real offset_s [0:MAX_POINTS-1];
    real charge_c [0:MAX_POINTS-1];
    integer points = 0;

    integer direction = 0;
    real start_ps;
    real pulse_charge;

    initial charge = 0.0;

    task add_point(input real offset, input real value);
        if (points >= MAX_POINTS)
            $fatal(1, "pump_model: more than %0d pump points", MAX_POINTS);
        if (points > 0 && offset <= offset_s[points-1])
            $fatal(1, "pump_model: pump offsets must rise, %g after %g", offset, offset_s[points-1]);
        offset_s[points] = offset;
        charge_c[points] = value;
        points = points + 1;
    endtask

    // Look up the charge for one offset
    // Beyond the table the charge follows the end segment, so the long pulses of a
    // frequency error keep the slope of the pump current alone.
    integer segment = 0;

    function real table_charge(input real offset);
        while (segment > 0 && offset < offset_s[segment])
            segment = segment - 1;
        while (segment < points - 2 && offset > offset_s[segment+1])
            segment = segment + 1;
        table_charge = charge_c[segment] + (charge_c[segment+1] - charge_c[segment])
                       * (offset - offset_s[segment]) / (offset_s[segment+1] - offset_s[segment]);
    endfunction

    // Take the table's slope just after zero offset
    function real gain_at_zero;
        integer k;
        k = 0;
        while (k < points - 2 && offset_s[k+1] <= 0.0)
            k = k + 1;
        gain_at_zero = (charge_c[k+1] - charge_c[k]) / (offset_s[k+1] - offset_s[k]);
    endfunction

    // Pass on the charge of the open pulse so far
    // The table is followed as the pulse grows, so the current flows while the pulse is
    // open and its total at the later edge is exactly the table's charge for that offset.
    task publish;
        real so_far;
        so_far = table_charge(direction * ($realtime - start_ps) * 1e-12);
        if (hold !== 1'b1 && pump_dead !== 1'b1)
            charge = charge + (so_far - pulse_charge);
        pulse_charge = so_far;
    endtask

    task open_pulse(input integer sense);
        direction = sense;
        start_ps = $realtime;
        pulse_charge = 0.0;
        publish;
    endtask

    task close_pulse;
        publish;
        direction = 0;
    endtask

    // Open and close pulses as the detector's flops do
    // A second edge on the input that opened the pulse is ignored.
    always @(posedge ref_clk) if (ready) begin
        if (direction == 0)
            open_pulse(1);
        else if (direction < 0)
            close_pulse;
    end

    always @(posedge fb_clk) if (ready) begin
        if (direction == 0)
            open_pulse(-1);
        else if (direction > 0)
            close_pulse;
    end

    // Drop the charge of a pulse while the pump is off
    always @(hold or pump_dead)
        if (direction != 0)
            pulse_charge = table_charge(direction * ($realtime - start_ps) * 1e-12);

    // Update while a pulse is open
    always begin
        wait (direction != 0 && hold !== 1'b1 && pump_dead !== 1'b1);
        #(step_ps);
        if (direction != 0)
            publish;
    end
endmodule
