// ==============================================================================
// models/cgm_bias.va  Behavioural model of the cgm_bias outputs
// ==============================================================================

`include "disciplines.vams"

module cgm_bias(VDD, VSS, PD, ISNK1, ISNK2, ISNK3, ISNK4, ISRC1, ISRC2, ISRC3, ISRC4);
    inout VDD, VSS, ISNK1, ISNK2, ISNK3, ISNK4, ISRC1, ISRC2, ISRC3, ISRC4;
    input PD;
    electrical VDD, VSS, PD, ISNK1, ISNK2, ISNK3, ISNK4, ISRC1, ISRC2, ISRC3, ISRC4;

    // The settle state is a node whose voltage runs from 0 (off) to 1 (settled).
    electrical settle;

    // Each mode node holds one term of a kind's relative error after a release of PD.
    electrical snk_mode1, snk_mode2, snk_mode3, snk_mode4;
    electrical src_mode1, src_mode2, src_mode3, src_mode4;

    // PD counts as asserted from VDD / 2 up, and as released below VDD / 2 less pd_width.
    parameter real pd_width = 0.05;

    // fitted values
`include "cgm_bias_fit.va"

    // ------------------------------------------------------------------------------
    // Shapes
    // ------------------------------------------------------------------------------

    // Second order in the temperature about 27 C, in C.
    analog function real in_temp;
        input p0, p1, p2, dt;
        real p0, p1, p2, dt;
        in_temp = p0 + p1 * dt + p2 * dt * dt;
    endfunction

    // Zero below start, one above start + width, smooth in between.
    analog function real rise;
        input v, start, width;
        real v, start, width, x;
        begin
            x = (v - start) / width;
            if (x <= 0.0)
                rise = 0.0;
            else if (x >= 1.0)
                rise = 1.0;
            else
                rise = x * x * (3.0 - 2.0 * x);
        end
    endfunction

    real dt, vdd, tau, on, down, snk_wake, src_wake;
    real snk_i, snk_kvdd, snk_kout, snk_knee;
    real src_i, src_kvdd, src_kout, src_knee;

    analog begin
        dt  = $temperature - 273.15 - 27.0;
        vdd = V(VDD, VSS);

        // temperature terms
        snk_i    = in_temp(snk_i0, snk_i0_t1, snk_i0_t2, dt);
        snk_kvdd = in_temp(snk_kvdd0, snk_kvdd_t1, snk_kvdd_t2, dt);
        snk_kout = in_temp(snk_kout0, snk_kout_t1, snk_kout_t2, dt);
        snk_knee = in_temp(snk_knee0, snk_knee_t1, snk_knee_t2, dt);
        src_i    = in_temp(src_i0, src_i0_t1, src_i0_t2, dt);
        src_kvdd = in_temp(src_kvdd0, src_kvdd_t1, src_kvdd_t2, dt);
        src_kout = in_temp(src_kout0, src_kout_t1, src_kout_t2, dt);
        src_knee = in_temp(src_knee0, src_knee_t1, src_knee_t2, dt);
        tau      = in_temp(settle_tau0, settle_tau_t1, settle_tau_t2, dt);

        // settle after VDD rises
        on = rise(vdd, in_temp(settle_on0, settle_on_t1, settle_on_t2, dt),
                  in_temp(settle_width0, settle_width_t1, settle_width_t2, dt));
        I(settle) <+ V(settle) - on;
        I(settle) <+ tau * ddt(V(settle));

        // power-down
        // The second factor keeps PD at VSS released while VDD ramps up from 0, where VDD / 2
        // less pd_width falls below VSS. Each mode node charges to its amplitude while PD is
        // asserted and decays from it after the release, so that the outputs return along the
        // fitted sum of the modes.
        down = rise(V(PD, VSS), 0.5 * vdd - pd_width, pd_width) * rise(V(PD, VSS), 0.0, pd_width);
        I(snk_mode1) <+ V(snk_mode1) - down * snk_wake_a1;
        I(snk_mode1) <+ snk_wake_tau1 * ddt(V(snk_mode1));
        I(snk_mode2) <+ V(snk_mode2) - down * snk_wake_a2;
        I(snk_mode2) <+ snk_wake_tau2 * ddt(V(snk_mode2));
        I(snk_mode3) <+ V(snk_mode3) - down * snk_wake_a3;
        I(snk_mode3) <+ snk_wake_tau3 * ddt(V(snk_mode3));
        I(snk_mode4) <+ V(snk_mode4) - down * snk_wake_a4;
        I(snk_mode4) <+ snk_wake_tau4 * ddt(V(snk_mode4));
        I(src_mode1) <+ V(src_mode1) - down * src_wake_a1;
        I(src_mode1) <+ src_wake_tau1 * ddt(V(src_mode1));
        I(src_mode2) <+ V(src_mode2) - down * src_wake_a2;
        I(src_mode2) <+ src_wake_tau2 * ddt(V(src_mode2));
        I(src_mode3) <+ V(src_mode3) - down * src_wake_a3;
        I(src_mode3) <+ src_wake_tau3 * ddt(V(src_mode3));
        I(src_mode4) <+ V(src_mode4) - down * src_wake_a4;
        I(src_mode4) <+ src_wake_tau4 * ddt(V(src_mode4));
        snk_wake = (1.0 - down) * (1.0 + V(snk_mode1) + V(snk_mode2) + V(snk_mode3) + V(snk_mode4));
        src_wake = (1.0 - down) * (1.0 + V(src_mode1) + V(src_mode2) + V(src_mode3) + V(src_mode4));

        // sinks, headroom from VSS
        snk_i = snk_i * (1.0 + snk_kvdd * (vdd - vdd_nominal)) * V(settle) * snk_wake;
        I(ISNK1, VSS) <+ snk_i * (1.0 + snk_kout * (V(ISNK1, VSS) - out_nominal)) * tanh(V(ISNK1, VSS) / snk_knee);
        I(ISNK2, VSS) <+ snk_i * (1.0 + snk_kout * (V(ISNK2, VSS) - out_nominal)) * tanh(V(ISNK2, VSS) / snk_knee);
        I(ISNK3, VSS) <+ snk_i * (1.0 + snk_kout * (V(ISNK3, VSS) - out_nominal)) * tanh(V(ISNK3, VSS) / snk_knee);
        I(ISNK4, VSS) <+ snk_i * (1.0 + snk_kout * (V(ISNK4, VSS) - out_nominal)) * tanh(V(ISNK4, VSS) / snk_knee);

        // sources, headroom from VDD
        src_i = src_i * (1.0 + src_kvdd * (vdd - vdd_nominal)) * V(settle) * src_wake;
        I(VDD, ISRC1) <+ src_i * (1.0 + src_kout * (V(VDD, ISRC1) - out_nominal)) * tanh(V(VDD, ISRC1) / src_knee);
        I(VDD, ISRC2) <+ src_i * (1.0 + src_kout * (V(VDD, ISRC2) - out_nominal)) * tanh(V(VDD, ISRC2) / src_knee);
        I(VDD, ISRC3) <+ src_i * (1.0 + src_kout * (V(VDD, ISRC3) - out_nominal)) * tanh(V(VDD, ISRC3) / src_knee);
        I(VDD, ISRC4) <+ src_i * (1.0 + src_kout * (V(VDD, ISRC4) - out_nominal)) * tanh(V(VDD, ISRC4) / src_knee);

        // quiescent current of the core and legs, none in power-down
        I(VDD, VSS) <+ in_temp(iq0, iq_t1, iq_t2, dt) * V(settle) * (1.0 - down);
    end
endmodule
