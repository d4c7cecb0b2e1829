// Behavioural model of erdr_regulator, fitted per corner by model/regulator_fit.py

`include "disciplines.vams"
`include "constants.vams"

module erdr_regulator_model(VDD, VSS, EN, MODE, IBIAS, VREF, ERDR, BN);
    inout VDD, VSS, EN, MODE, IBIAS, VREF, ERDR, BN;
    electrical VDD, VSS, EN, MODE, IBIAS, VREF, ERDR, BN;

    // output admittance branches, one set a mode
    electrical fast1, fast2, fast3, lp1, lp2, lp3;
    // supply coupling branches
    electrical sfast1, sfast2, sfast3, slp1, slp2, slp3;
    // shunt drive, in units of its own weak-inversion slope
    electrical drive_fast, drive_lp;

    // operating point of the fit
    parameter real vdd_nominal = 3.3 from (0:inf);              // V, supply of the fit
    parameter real logic_width = 0.05 from (0:inf);             // V, MODE and EN decode width

    // ERDR against VREF
    parameter real fast_offset = 0.0;                           // V
    parameter real lp_offset = 0.0;                             // V

    // output impedance: capacitance, direct conductance and three low-pass branches
    parameter real c_out = 0.6e-12 from (0:inf);                // F
    parameter real fast_g_direct = 0.0;                         // S
    parameter real fast_g1 = 0.5;                               // S
    parameter real fast_f1 = 1e4 from (0:inf);                  // Hz
    parameter real fast_g2 = 0.0;                               // S
    parameter real fast_f2 = 1e6 from (0:inf);                  // Hz
    parameter real fast_g3 = 0.0;                               // S
    parameter real fast_f3 = 1e7 from (0:inf);                  // Hz
    parameter real lp_g_direct = 0.0;                           // S
    parameter real lp_g1 = 0.1;                                 // S
    parameter real lp_f1 = 1e3 from (0:inf);                    // Hz
    parameter real lp_g2 = 0.0;                                 // S
    parameter real lp_f2 = 1e5 from (0:inf);                    // Hz
    parameter real lp_g3 = 0.0;                                 // S
    parameter real lp_f3 = 1e7 from (0:inf);                    // Hz

    // shunt: the sunk current grows as i_shunt (exp(-i / i_shunt) - 1) and decays no
    // faster than exp(-t / t_release). These defaults, and the follower's, leave a mode linear.
    parameter real fast_i_shunt = 1 from (0:inf);               // A
    parameter real lp_i_shunt = 1 from (0:inf);                 // A
    parameter real fast_t_release = 1e-12 from (0:inf);         // s
    parameter real lp_t_release = 1e-12 from (0:inf);           // s
    parameter real t_follow = 20e-12 from (0:inf);              // s, rise of the shunt drive
    parameter real leak = 0.001 from (0:inf);                   // release leak, per unit drive
    // follower: its current grows as exp(gm_id v) above the set point and stops below it
    parameter real fast_gm_id = 1e-3 from (0:inf);              // 1/V
    parameter real lp_gm_id = 1e-3 from (0:inf);                // 1/V

    // output current limits
    parameter real fast_i_source = 30e-6 from (0:inf);          // A
    parameter real fast_i_sink = 300e-6 from (0:inf);           // A
    parameter real lp_i_source = 30e-6 from (0:inf);            // A
    parameter real lp_i_sink = 100e-6 from (0:inf);             // A
    parameter real limit_width = 0.02 from (0:inf);             // share of each limit

    // supply: VDD to ERDR coupling and quiescent current
    parameter real c_supply = 40e-15 from [0:inf);              // F
    parameter real fast_gs_direct = 0.0;                        // S
    parameter real fast_gs1 = 0.0;                              // S
    parameter real fast_fs1 = 1e4 from (0:inf);                 // Hz
    parameter real fast_gs2 = 0.0;                              // S
    parameter real fast_fs2 = 1e6 from (0:inf);                 // Hz
    parameter real fast_gs3 = 0.0;                              // S
    parameter real fast_fs3 = 1e7 from (0:inf);                 // Hz
    parameter real lp_gs_direct = 0.0;                          // S
    parameter real lp_gs1 = 0.0;                                // S
    parameter real lp_fs1 = 1e4 from (0:inf);                   // Hz
    parameter real lp_gs2 = 0.0;                                // S
    parameter real lp_fs2 = 1e6 from (0:inf);                   // Hz
    parameter real lp_gs3 = 0.0;                                // S
    parameter real lp_fs3 = 1e7 from (0:inf);                   // Hz
    parameter real fast_i_quiescent = 40e-6 from [0:inf);       // A
    parameter real lp_i_quiescent = 8e-6 from [0:inf);          // A

    // BN bias diode
    parameter real bn_voltage = 0.87 from (0:inf);              // V, at bn_current
    parameter real bn_current = 1e-6 from (0:inf);              // A
    parameter real bn_gm_id = 15.0 from (0:inf);                // 1/V
    parameter real c_bn = 0.5e-12 from [0:inf);                 // F

    // disabled output
    parameter real g_off = 1e-3 from (0:inf);                   // S, ERDR and BN clamps
    parameter real r_link = 0.06 from (0:inf);                  // Ohm, IBIAS to BN

    real fast, enable, error, error_fast, error_lp, supply, sunk, target, step, rate, i_fast, i_lp, i_reg, i_limited;
    real i_source, i_sink, width, excess_source, excess_sink, i_supply_fast, i_supply_lp;
    real x;

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog begin
        // MODE and EN decode
        fast = 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * vdd_nominal) / logic_width));
        enable = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd_nominal) / logic_width));

        // regulation error and supply deviation
        error = V(VREF, VSS) + fast * fast_offset + (1 - fast) * lp_offset - V(ERDR, VSS);
        supply = V(VDD, VSS) - vdd_nominal;

        // follower law, linear for small errors
        error_fast = (1 - limexp(-fast_gm_id * error)) / fast_gm_id;
        error_lp = (1 - limexp(-lp_gm_id * error)) / lp_gm_id;

        // output admittance branches: V(node) + ddt(V(node)) / (2 pi f) = g * error
        I(fast1) <+ V(fast1) - enable * fast_g1 * error_fast;
        I(fast1) <+ ddt(V(fast1)) / (`M_TWO_PI * fast_f1);
        I(fast2) <+ V(fast2) - enable * fast_g2 * error_fast;
        I(fast2) <+ ddt(V(fast2)) / (`M_TWO_PI * fast_f2);
        I(fast3) <+ V(fast3) - enable * fast_g3 * error_fast;
        I(fast3) <+ ddt(V(fast3)) / (`M_TWO_PI * fast_f3);
        I(lp1) <+ V(lp1) - enable * lp_g1 * error_lp;
        I(lp1) <+ ddt(V(lp1)) / (`M_TWO_PI * lp_f1);
        I(lp2) <+ V(lp2) - enable * lp_g2 * error_lp;
        I(lp2) <+ ddt(V(lp2)) / (`M_TWO_PI * lp_f2);
        I(lp3) <+ V(lp3) - enable * lp_g3 * error_lp;
        I(lp3) <+ ddt(V(lp3)) / (`M_TWO_PI * lp_f3);

        i_fast = fast_g_direct * error_fast + V(fast1) + V(fast2) + V(fast3);
        i_lp = lp_g_direct * error_lp + V(lp1) + V(lp2) + V(lp3);

        // The shunt device works in weak inversion, so the current that it sinks grows
        // exponentially with the linear demand while the current that it gives back stays linear.
        // Its gate follows a rise of the demand at once but falls no faster than 1 / t_release
        // (in units of its slope), because Ib alone discharges the compensation capacitance.
        // The drive stops a little past the sink limit, where the clamp below takes over anyway.
        // A saturated release has no slope, which leaves an operating point singular. A leak of
        // a tenth of a percent of the release rate per unit of drive keeps it solvable, and the static
        // operating point takes the drive at its target.
        sunk = min(i_fast, 0);
        target = min(-sunk / fast_i_shunt, ln(1 + fast_i_sink / fast_i_shunt) + 1);
        step = target - V(drive_fast);
        rate = t_follow / fast_t_release;
        if (analysis("static"))
            I(drive_fast) <+ -step;
        else
            I(drive_fast) <+ t_follow * ddt(V(drive_fast)) - step + min(step, 0)
                             - rate * (tanh(min(step, 0) / rate) + leak * min(step, 0));
        i_fast = i_fast - sunk - fast_i_shunt * (limexp(V(drive_fast)) - 1);

        sunk = min(i_lp, 0);
        target = min(-sunk / lp_i_shunt, ln(1 + lp_i_sink / lp_i_shunt) + 1);
        step = target - V(drive_lp);
        rate = t_follow / lp_t_release;
        if (analysis("static"))
            I(drive_lp) <+ -step;
        else
            I(drive_lp) <+ t_follow * ddt(V(drive_lp)) - step + min(step, 0)
                             - rate * (tanh(min(step, 0) / rate) + leak * min(step, 0));
        i_lp = i_lp - sunk - lp_i_shunt * (limexp(V(drive_lp)) - 1);

        i_reg = enable * (fast * i_fast + (1 - fast) * i_lp);

        // source and sink limits
        // Soft corners a few percent wide keep the derivative continuous through each limit.
        i_source = fast * fast_i_source + (1 - fast) * lp_i_source;
        i_sink = fast * fast_i_sink + (1 - fast) * lp_i_sink;
        width = limit_width * i_source;
        excess_source = width * softplus((i_reg - i_source) / width);
        width = limit_width * i_sink;
        excess_sink = width * softplus((-i_sink - i_reg) / width);
        i_limited = i_reg - excess_source + excess_sink;

        // sourced current comes from VDD, sunk current goes to VSS
        width = 1e-3 * i_sink;
        x = width * softplus(i_limited / width);
        I(VDD, ERDR) <+ x;
        I(ERDR, VSS) <+ x - i_limited;
        I(ERDR, VSS) <+ c_out * ddt(V(ERDR, VSS));
        I(ERDR, VSS) <+ (1 - enable) * g_off * V(ERDR, VSS);

        // supply coupling branches, driven by the deviation of VDD from the fit
        I(sfast1) <+ V(sfast1) - fast_gs1 * supply;
        I(sfast1) <+ ddt(V(sfast1)) / (`M_TWO_PI * fast_fs1);
        I(sfast2) <+ V(sfast2) - fast_gs2 * supply;
        I(sfast2) <+ ddt(V(sfast2)) / (`M_TWO_PI * fast_fs2);
        I(sfast3) <+ V(sfast3) - fast_gs3 * supply;
        I(sfast3) <+ ddt(V(sfast3)) / (`M_TWO_PI * fast_fs3);
        I(slp1) <+ V(slp1) - lp_gs1 * supply;
        I(slp1) <+ ddt(V(slp1)) / (`M_TWO_PI * lp_fs1);
        I(slp2) <+ V(slp2) - lp_gs2 * supply;
        I(slp2) <+ ddt(V(slp2)) / (`M_TWO_PI * lp_fs2);
        I(slp3) <+ V(slp3) - lp_gs3 * supply;
        I(slp3) <+ ddt(V(slp3)) / (`M_TWO_PI * lp_fs3);

        i_supply_fast = fast_gs_direct * supply + V(sfast1) + V(sfast2) + V(sfast3);
        i_supply_lp = lp_gs_direct * supply + V(slp1) + V(slp2) + V(slp3);
        I(VDD, ERDR) <+ enable * (fast * i_supply_fast + (1 - fast) * i_supply_lp);
        I(VDD, ERDR) <+ c_supply * ddt(V(VDD, ERDR));

        // quiescent current
        I(VDD, VSS) <+ enable * (fast * fast_i_quiescent + (1 - fast) * lp_i_quiescent);

        // BN diode
        I(IBIAS, BN) <+ V(IBIAS, BN) / r_link;
        I(BN, VSS) <+ bn_current * limexp(bn_gm_id * (V(BN, VSS) - bn_voltage));
        I(BN, VSS) <+ c_bn * ddt(V(BN, VSS));
        I(BN, VSS) <+ (1 - enable) * g_off * V(BN, VSS);
    end
endmodule
