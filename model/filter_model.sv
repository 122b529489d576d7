// Third-order loop filter with hold path
`timescale 1ps/1fs

module filter_model (
    input  wire ready,
    input  real step_ps,
    input  real vdd_v,
    input  real r1_ohm,
    input  real c1_f,
    input  real c2_f,
    input  real r3_ohm,
    input  real c3_f,
    input  real r_hold_ohm,
    input  real vmid_v,
    input  real vc1_start,
    input  real vctrl_start,
    input  wire hold,
    input  wire locked_flag,
    input  real charge,
    output real vctrl
);
    // The pump's sources leave saturation outside the matched window, so the current that
    // pushes the pump node towards a rail falls linearly to zero at that rail.
    localparam real COMPLIANCE_V = 0.35;

    // The rail check allows 1 uV past a rail, because the exact step can round a node
    // that rests on the rail just past it.
    localparam real ROUNDING_V = 1.0e-6;
    // An excursion past a rail ends only when vctrl is back inside by 50 mV, more than the
    // ripple of a loop slewing back from the rail (30 mV peak to peak in a reference cycle
    // in the models' testbench at typical), so that the ripple counts as the same excursion.
    localparam real REARM_V = 50.0e-3;
    localparam integer TERMS = 40;

    // State transition over one step, open [0] and held [1]
    real phi [0:1][0:8];
    real gain_pump [0:1][0:2];
    real gain_vmid [0:1][0:2];

    real charge_seen = 0.0;
    integer failures = 0;
    reg rails_ok = 1'b1;
    reg window_ok = 1'b1;
    real check_low = 0.0;
    real check_high = 0.0;

    // Pump node and C1
    real vpump = 0.0;
    real vc1 = 0.0;

    initial vctrl = 0.0;

    // Build the exact discrete step of the network for one hold state
    task discretize(input integer held);
        real a [0:8];
        real term [0:8];
        real next [0:8];
        real psi [0:8];
        real dt, g1, g3, gh, factor, norm;
        integer i, j, k, n;
        dt = step_ps * 1e-12;
        g1 = 1.0 / r1_ohm;
        g3 = 1.0 / r3_ohm;
        gh = held ? 1.0 / r_hold_ohm : 0.0;

        // Write the node equations in vpump, vc1 and vctrl
        a[0] = -(g1 + g3 + gh) / c2_f; a[1] = g1 / c2_f;  a[2] = g3 / c2_f;
        a[3] = g1 / c1_f;              a[4] = -g1 / c1_f; a[5] = 0.0;
        a[6] = g3 / c3_f;              a[7] = 0.0;        a[8] = -g3 / c3_f;
        norm = 0.0;
        for (i = 0; i < 9; i = i + 1) begin
            a[i] = a[i] * dt;
            norm = norm + (a[i] < 0.0 ? -a[i] : a[i]);
        end
        if (norm > 3.0)
            $fatal(1, "filter_model: step of %g ps is too long for the network (norm %g)", step_ps, norm);

        // Sum the series of exp(A dt) and of its integral
        for (i = 0; i < 9; i = i + 1) begin
            term[i] = (i % 4 == 0) ? 1.0 : 0.0;
            phi[held][i] = term[i];
            psi[i] = term[i];
        end
        for (k = 1; k <= TERMS; k = k + 1) begin
            for (i = 0; i < 3; i = i + 1)
                for (j = 0; j < 3; j = j + 1) begin
                    next[3*i+j] = 0.0;
                    for (n = 0; n < 3; n = n + 1)
                        next[3*i+j] = next[3*i+j] + term[3*i+n] * a[3*n+j];
                end
            factor = 1.0 / k;
            for (i = 0; i < 9; i = i + 1) begin
                term[i] = next[i] * factor;
                phi[held][i] = phi[held][i] + term[i];
                psi[i] = psi[i] + term[i] / (k + 1);
            end
        end

        // Feed both inputs in at the pump node
        for (i = 0; i < 3; i = i + 1) begin
            gain_pump[held][i] = dt * psi[3*i] / c2_f;
            gain_vmid[held][i] = dt * psi[3*i] * gh / c2_f;
        end
    endtask

    // Set the node voltages, for the start and for planted cases
    task preset(input real c1_volts, input real control_volts);
        vc1 = c1_volts;
        vctrl = control_volts;
        vpump = control_volts;
    endtask

    // Coefficients of the present hold state
    real f00, f01, f02, f10, f11, f12, f20, f21, f22;
    real p0, p1, p2, m0, m1, m2;
    reg held = 1'b0;

    task select(input integer h);
        f00 = phi[h][0]; f01 = phi[h][1]; f02 = phi[h][2];
        f10 = phi[h][3]; f11 = phi[h][4]; f12 = phi[h][5];
        f20 = phi[h][6]; f21 = phi[h][7]; f22 = phi[h][8];
        p0 = gain_pump[h][0]; p1 = gain_pump[h][1]; p2 = gain_pump[h][2];
        m0 = gain_vmid[h][0] * vmid_v; m1 = gain_vmid[h][1] * vmid_v; m2 = gain_vmid[h][2] * vmid_v;
        held = h;
    endtask

    // Advance one step
    // Written out in scalars, because this runs every step and Icarus is slow on arrays.
    task advance;
        real dq, p, c, v;
        if (hold !== held)
            select(hold === 1'b1);
        p = f00 * vpump + f01 * vc1 + f02 * vctrl + m0;
        c = f10 * vpump + f11 * vc1 + f12 * vctrl + m1;
        v = f20 * vpump + f21 * vc1 + f22 * vctrl + m2;
        dq = charge - charge_seen;
        if (dq != 0.0) begin
            charge_seen = charge;
            if (dq > 0.0 && vpump > vdd_v - COMPLIANCE_V)
                dq = dq * clip((vdd_v - vpump) / COMPLIANCE_V);
            else if (dq < 0.0 && vpump < COMPLIANCE_V)
                dq = dq * clip(vpump / COMPLIANCE_V);
            dq = dq / (step_ps * 1e-12);
            p = p + p0 * dq;
            c = c + p1 * dq;
            v = v + p2 * dq;
        end
        vpump = p;
        vc1 = c;
        vctrl = v;
    endtask

    function real clip(input real x);
        clip = x < 0.0 ? 0.0 : x > 1.0 ? 1.0 : x;
    endfunction

    // Check vctrl, counting each excursion once
    task check;
        reg now_ok;
        now_ok = vctrl >= -ROUNDING_V && vctrl <= vdd_v + ROUNDING_V;
        if (rails_ok) begin
            assert (now_ok) else begin
                failures = failures + 1;
                $error("filter_model: vctrl %.4f V outside the rails at %.3f ns", vctrl, $realtime / 1000.0);
            end
        end
        rails_ok = rails_ok ? now_ok : vctrl >= REARM_V && vctrl <= vdd_v - REARM_V;

        now_ok = locked_flag !== 1'b1 || (vctrl >= COMPLIANCE_V && vctrl <= vdd_v - COMPLIANCE_V);
        if (window_ok) begin
            assert (now_ok) else begin
                failures = failures + 1;
                $error("filter_model: vctrl %.4f V outside the matched window while locked at %.3f ns",
                       vctrl, $realtime / 1000.0);
            end
        end
        window_ok = now_ok;

        // Keep checking every step until both are back inside
        if (rails_ok && window_ok) begin
            check_low = COMPLIANCE_V;
            check_high = vdd_v - COMPLIANCE_V;
        end else begin
            check_low = vdd_v;
            check_high = 0.0;
        end
    endtask

    initial begin
        wait (ready);
        discretize(0);
        discretize(1);
        select(0);
        preset(vc1_start, vctrl_start);
        check;
        forever begin
            #(step_ps);
            advance;

            // Check only near a limit
            if (vctrl < check_low || vctrl > check_high)
                check;
        end
    end
endmodule
