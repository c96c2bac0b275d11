// bedrock-rail regulator model, fitted at one corner by model/fit.py
`include "constants.vams"
`include "disciplines.vams"

module ldo_model(VDD, VSS, VREF, OUT, SENSE, PD, PGOOD);
    inout VDD, VSS, VREF, OUT, SENSE, PD, PGOOD;
    electrical VDD, VSS, VREF, OUT, SENSE, PD, PGOOD;
    electrical ramp, fb, amp, ea, gate;

    // soft start and power-down
    parameter real i_ss = 2e-6;
    parameter real c_ss = 3.2e-12;
    parameter real v_knee = 0.2;
    parameter real g_reset = 1e-3;
    parameter real v_lead = 0.05;
    parameter real w_lead = 0.05;
    parameter real c_vref = 0.6e-12;
    parameter real vddl = 1.8;
    parameter real vdd0 = 3.3;
    parameter real g_clamp = 1e-3;
    parameter real g_discharge = 1e-3;

    // error amplifier
    parameter real gm_ea = 100e-6;
    parameter real go_ea = 1e-7;
    parameter real c_ea = 3e-12;
    parameter real tau_2 = 10e-9;
    parameter real i_tail = 12e-6;
    parameter real g_ea_vdd = 0;
    parameter real c_ea_vdd = 0;

    // follower and pull-up
    parameter real k_f = 1e-3;
    parameter real vt_f = 1.0;
    parameter real i_pu = 30e-6;
    parameter real g_pu_vdd = 0;
    parameter real c_pu_vdd = 0;
    parameter real g_gate = 0;
    parameter real v_gate0 = 2.4;
    parameter real c_gate = 150e-15;

    // pass device
    parameter real k_p = 0.05;
    parameter real vt_p = 0.7;
    parameter real n_p = 1.5;
    parameter real lambda_p = 0.0;
    parameter real vds0_p = 1.8;
    parameter real c_gs = 1e-12;
    parameter real c_gd = 0.5e-12;
    parameter real c_do = 1e-12;

    // divider, output and power-good
    parameter real r_top = 4.8e3;
    parameter real r_bot = 19.2e3;
    parameter real c_ff = 10e-12;
    parameter real c_fb = 1e-12;
    parameter real c_out = 5e-12;
    parameter real pg_ratio = 0.8421;
    parameter real pg_width = 2e-3;

    real ut, run, lead, reference, vgs_eff, vsg_eff, i_pass, i_follow, i_pullup, i_amp;

    analog begin
        ut = $vt;

        // 1 while running, 0 in power-down
        run = 1.0 / (1.0 + exp((V(PD, VSS) - 0.5 * vddl) / 0.02));

        // soft start: one current source charges the ramp towards VDD, and
        // power-down empties it
        I(ramp, VSS) <+ c_ss * ddt(V(ramp, VSS)) - run * i_ss * tanh(V(VDD, ramp) / v_knee)
                        + (1.0 - run) * g_reset * V(ramp, VSS);

        // the lower of VREF and the ramp leads; VREF itself sees only gates
        lead = V(ramp, VSS) + v_lead;
        reference = 0.5 * (V(VREF, VSS) + lead - sqrt((V(VREF, VSS) - lead) * (V(VREF, VSS) - lead) + w_lead * w_lead));
        I(VREF, VSS) <+ c_vref * ddt(V(VREF, VSS));

        // divider with its feed-forward capacitor
        I(SENSE, fb) <+ V(SENSE, fb) / r_top + c_ff * ddt(V(SENSE, fb));
        I(fb, VSS) <+ V(fb, VSS) / r_bot + c_fb * ddt(V(fb, VSS));

        // error amplifier: tanh-limited gm into go_ea and c_ea, FB lowers EA_OUT,
        // and its second pole (mirror and follower input) as an RC of tau_2
        i_amp = run * i_tail * tanh(gm_ea * (reference - V(fb, VSS)) / i_tail);
        I(VSS, amp) <+ i_amp;
        I(amp, VSS) <+ go_ea * V(amp, VSS) + c_ea * ddt(V(amp, VSS));
        I(VSS, amp) <+ run * (g_ea_vdd * (V(VDD, VSS) - vdd0) + c_ea_vdd * ddt(V(VDD, VSS)));
        I(amp, VSS) <+ (1.0 - run) * g_clamp * V(amp, VSS);
        I(ea, VSS) <+ V(ea, amp) + tau_2 * ddt(V(ea, VSS));

        // follower from GATE to VSS, pull-up from VDD into GATE
        vsg_eff = 0.05 * ln(1.0 + exp((V(gate, ea) - vt_f) / 0.05));
        i_follow = k_f * vsg_eff * vsg_eff;
        i_pullup = run * i_pu * tanh(V(VDD, gate) / 0.2);
        I(gate, VSS) <+ i_follow;
        I(VDD, gate) <+ i_pullup;
        I(VSS, gate) <+ run * (g_pu_vdd * (V(VDD, VSS) - vdd0) + c_pu_vdd * ddt(V(VDD, VSS)));
        I(gate, VSS) <+ run * g_gate * (V(gate, VSS) - v_gate0) + c_gate * ddt(V(gate, VSS));
        I(gate, VSS) <+ (1.0 - run) * g_clamp * V(gate, VSS);

        // pass device: EKV-style drain current, Cgs, Cgd and the drain-side capacitance
        vgs_eff = 2.0 * n_p * ut * ln(1.0 + exp((V(gate, OUT) - vt_p) / (2.0 * n_p * ut)));
        i_pass = k_p * vgs_eff * vgs_eff * (1.0 + lambda_p * (V(VDD, OUT) - vds0_p));
        I(VDD, OUT) <+ i_pass;
        I(gate, OUT) <+ c_gs * ddt(V(gate, OUT));
        I(gate, VDD) <+ c_gd * ddt(V(gate, VDD));
        I(VDD, OUT) <+ c_do * ddt(V(VDD, OUT));

        // output capacitor and discharge
        I(OUT, VSS) <+ c_out * ddt(V(OUT, VSS)) + (1.0 - run) * g_discharge * V(OUT, VSS);

        // power-good: the tap against VREF, as a 0 to VDDL level through 1 kohm
        I(PGOOD, VSS) <+ (V(PGOOD, VSS) - run * vddl / (1.0 + exp(-(pg_ratio * V(SENSE, VSS) - V(VREF, VSS)) / pg_width))) / 1e3;
    end
endmodule
