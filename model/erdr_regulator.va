// Behavioural model of erdr_regulator, fitted per corner by model/regulator_fit.py

`include "disciplines.vams"
`include "constants.vams"

module erdr_regulator_model(VDD, VSS, EN, MODE, LIN, LOG, IBIAS, VREF, RDRX, ERDR, BN);
    inout VDD, VSS, EN, MODE, LIN, LOG, IBIAS, VREF, RDRX, ERDR, BN;
    electrical VDD, VSS, EN, MODE, LIN, LOG, IBIAS, VREF, RDRX, ERDR, BN;

    // the follower's VB, X, compensation node, fast mode's extra compensation capacitor and M2's
    // degenerated source, taken from ground (VSS in every bench)
    electrical vb, x, cx, cx_fast, s2;
    // timed source, as a share of its full current, the time since RDRX fell in units of timed_off,
    // and the sources' common gate line's kick, as a share of their current
    electrical timed, age, gate_kick;
    // MODE and RDRX as the regulator's own inverters pass them on
    electrical mode_late, rdrx_late, rdrx_edge;
    // supply coupling branches
    electrical sfast1, sfast2, sfast3, slp1, slp2, slp3;
    electrical rsfast1, rsfast2, rsfast3, rslp1, rslp2, rslp3;

    // operating point of the fit
    parameter real vdd_nominal = 3.3 from (0:inf);              // V, supply of the fit
    parameter real logic_width = 0.05 from (0:inf);             // V, MODE and EN decode width
    parameter real logic_delay = 1e-9 from (0:inf);             // s, lag of the MODE and RDRX inverters
    parameter real return_delay = 0.3e-9 from (0:inf);          // s, lag of RDRX's first inverter, which drives the pass return

    // ERDR against VREF
    parameter real fast_offset = 0.0;                           // V
    parameter real lp_offset = 0.0;                             // V

    // The flipped voltage follower in both modes. Is feeds ERDR; M1 (gate VB, source ERDR) passes
    // current to X, where Ib sinks it and Rc-Cc compensates; M2 (gate X) shunts ERDR; the OTA holds
    // VB. Currents and conductances are set per mode, the capacitances are shared.
    parameter real c_erdr = 0.45e-12 from (0:inf);              // F, ERDR to VSS
    parameter real c_erdr_x = 50e-15 from [0:inf);              // F, ERDR to X (M1's drain to its well)
    parameter real c_vb_erdr = 0.15e-12 from [0:inf);           // F, VB to ERDR (M1's gate)
    parameter real c_x = 50e-15 from [0:inf);                   // F, X to VSS
    parameter real c_c = 2.5e-12 from (0:inf);                  // F, compensation capacitor
    parameter real c_c_fast = 0.0 from [0:inf);                 // F, joined to it in fast mode
    parameter real c_vb = 1.5e-12 from (0:inf);                 // F, VB to VSS
    parameter real c_vb_x = 40e-15 from [0:inf);                // F, VB to X (M1's gate to drain)
    parameter real c_kick = 0.0 from [0:inf);                   // F, low-power signal to VB (the kick capacitor)
    parameter real lp_g_erdr = 1e-6 from [0:inf);               // S, ERDR to VSS (Is cascode, M2 drain)
    parameter real lp_i_b = 2e-6 from (0:inf);                  // A, Ib, M1's operating current
    parameter real lp_n_ut1 = 0.058 from (0:inf);               // V, M1's weak-inversion slope
    parameter real lp_g_ds1 = 0.0 from [0:inf);                 // S, M1 drain to source
    parameter real lp_i_m2 = 2e-6 from (0:inf);                 // A, M2's operating current
    parameter real lp_n_ut2 = 0.064 from (0:inf);               // V, M2's weak-inversion slope
    parameter real lp_r_s2 = 0.0 from [0:inf);                  // Ohm, M2's source degeneration
    parameter real lp_g_x = 1e-6 from [0:inf);                  // S, X to VSS
    parameter real lp_r_c = 30e3 from (0:inf);                  // Ohm, compensation resistor
    parameter real lp_v_x = 0.8 from (0:inf);                   // V, X at the operating point
    parameter real lp_v_vb = 0.6 from (0:inf);                  // V, VB at the operating point
    parameter real lp_g_ota = 5e-6 from [0:inf);                // S, OTA transconductance
    parameter real lp_i_tail = 1e-6 from (0:inf);               // A, OTA output at most
    parameter real lp_g_vb = 50e-9 from [0:inf);                // S, VB to VSS
    parameter real fast_g_erdr = 1e-6 from [0:inf);             // S
    parameter real fast_i_b = 20e-6 from (0:inf);               // A
    parameter real fast_n_ut1 = 0.058 from (0:inf);             // V
    parameter real fast_g_ds1 = 0.0 from [0:inf);               // S
    parameter real fast_i_m2 = 20e-6 from (0:inf);              // A
    parameter real fast_n_ut2 = 0.064 from (0:inf);             // V
    parameter real fast_r_s2 = 0.0 from [0:inf);                // Ohm
    parameter real fast_g_x = 1e-6 from [0:inf);                // S
    parameter real fast_r_c = 1e3 from (0:inf);                 // Ohm
    parameter real fast_v_x = 0.8 from (0:inf);                 // V
    parameter real fast_v_vb = 0.5 from (0:inf);                // V
    parameter real fast_g_ota = 50e-6 from [0:inf);             // S
    parameter real fast_i_tail = 5e-6 from (0:inf);             // A
    parameter real fast_g_vb = 50e-9 from [0:inf);              // S
    parameter real ib_saturation = 0.1 from (0:inf);            // V, X at which Ib has fallen to 76 %
    parameter real g_hold = 1e-3 from (0:inf);                  // S, holds the follower's nodes while EN is low
    parameter real rail_width = 0.02 from (0:inf);              // V, width of the rails of VB and X
    parameter real i_ceiling = 1e-3 from (0:inf);               // A, bound of M1's and M2's exponentials

    // timed source, both modes: full while RDRX is high and timed_hold after it falls, then
    // (1 + (t - timed_hold) / timed_off)^-timed_power
    parameter real i_timed = 12e-6 from [0:inf);                // A, while RDRX is high
    parameter real timed_on = 1e-9 from (0:inf);                // s, time constant of switching on
    parameter real timed_hold = 0.0 from [0:inf);               // s, full current kept after RDRX falls
    parameter real timed_off = 0.5e-6 from (0:inf);             // s, scale of the ramp after RDRX falls
    parameter real timed_power = 2.0 from (0:inf);              // power of the ramp's fall
    parameter real c_rdrx = 0.0 from [0:inf);                   // F, RDRX's inverse to ERDR (the pass return)
    // RDRX's inverse runs beside the OTA's mirror and tail in the drawn regulator, so VB steps at each
    // RDRX edge, as through a capacitor of this size (either sign) from that inverse
    parameter real c_rdrx_vb = 0.0;                             // F
    parameter real q_timed = 0.0 from [0:inf);                  // C, into ERDR as the timed source switches on
    // Switching the timed source's drains kicks the gate line that every PMOS source shares, so all
    // of them carry this share more at once, decaying with timed_kick_time as the line settles.
    parameter real timed_kick = 0.0;                            // share of the sourced current (either sign)
    parameter real timed_kick_time = 100e-9 from (0:inf);       // s
    // RDRX's inverse reaches the same line through wiring, so each RDRX edge moves it too: by this
    // share more current as RDRX falls and less as it rises (either sign)
    parameter real rdrx_kick = 0.0;                             // share of the sourced current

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
    // the same with RDRX high, where the timed source's path from VDD joins ERDR
    parameter real fast_reset_gs_direct = 0.0;                  // S
    parameter real fast_reset_gs1 = 0.0;                        // S
    parameter real fast_reset_fs1 = 1e4 from (0:inf);           // Hz
    parameter real fast_reset_gs2 = 0.0;                        // S
    parameter real fast_reset_fs2 = 1e6 from (0:inf);           // Hz
    parameter real fast_reset_gs3 = 0.0;                        // S
    parameter real fast_reset_fs3 = 1e7 from (0:inf);           // Hz
    parameter real lp_reset_gs_direct = 0.0;                    // S
    parameter real lp_reset_gs1 = 0.0;                          // S
    parameter real lp_reset_fs1 = 1e4 from (0:inf);             // Hz
    parameter real lp_reset_gs2 = 0.0;                          // S
    parameter real lp_reset_fs2 = 1e6 from (0:inf);             // Hz
    parameter real lp_reset_gs3 = 0.0;                          // S
    parameter real lp_reset_fs3 = 1e7 from (0:inf);             // Hz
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

    real fast, enable, powered, error, supply, i_follower, i_reg, i_limited;
    real i_source, i_sink, width, i_supply_fast, i_supply_lp, i_supply_reset, sourced;
    real e, i_m1, i_m2, i_ib, i_ota, reset, share, i_reset;
    real g_erdr, i_b, n_ut1, g_ds1, i_m2_rest, n_ut2, r_s2, g_x, r_c, v_x, v_vb, g_ota, i_tail, g_vb;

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
        // MODE and RDRX reach the regulator's switches through inverters, which the lag stands for.
        // Without it a kick would reach ERDR at the very instant the pin crosses.
        I(mode_late) <+ V(mode_late) - 0.5 * (1 + tanh((V(MODE, VSS) - 0.5 * vdd_nominal) / logic_width))
                        + logic_delay * ddt(V(mode_late));
        I(rdrx_late) <+ V(rdrx_late) - 0.5 * (1 + tanh((V(RDRX, VSS) - 0.5 * vdd_nominal) / logic_width))
                        + logic_delay * ddt(V(rdrx_late));
        I(rdrx_edge) <+ V(rdrx_edge) - 0.5 * (1 + tanh((V(RDRX, VSS) - 0.5 * vdd_nominal) / logic_width))
                        + return_delay * ddt(V(rdrx_edge));
        fast = V(mode_late);
        // EN powers the bias and BN; the regulation runs in lin-log mode alone (LIN and LOG low)
        powered = 0.5 * (1 + tanh((V(EN, VSS) - 0.5 * vdd_nominal) / logic_width));
        enable = powered * 0.25 * (1 - tanh((V(LIN, VSS) - 0.5 * vdd_nominal) / logic_width))
                 * (1 - tanh((V(LOG, VSS) - 0.5 * vdd_nominal) / logic_width));

        // supply deviation and ERDR's excess over its set point in the mode in force
        supply = V(VDD, VSS) - vdd_nominal;
        e = V(ERDR, VSS) - V(VREF, VSS) - fast * fast_offset - (1 - fast) * lp_offset;

        // the follower's elements in the mode in force
        g_erdr = fast * fast_g_erdr + (1 - fast) * lp_g_erdr;
        i_b = fast * fast_i_b + (1 - fast) * lp_i_b;
        n_ut1 = fast * fast_n_ut1 + (1 - fast) * lp_n_ut1;
        g_ds1 = fast * fast_g_ds1 + (1 - fast) * lp_g_ds1;
        i_m2_rest = fast * fast_i_m2 + (1 - fast) * lp_i_m2;
        n_ut2 = fast * fast_n_ut2 + (1 - fast) * lp_n_ut2;
        r_s2 = fast * fast_r_s2 + (1 - fast) * lp_r_s2;
        g_x = fast * fast_g_x + (1 - fast) * lp_g_x;
        r_c = fast * fast_r_c + (1 - fast) * lp_r_c;
        v_x = fast * fast_v_x + (1 - fast) * lp_v_x;
        v_vb = fast * fast_v_vb + (1 - fast) * lp_v_vb;
        g_ota = fast * fast_g_ota + (1 - fast) * lp_g_ota;
        i_tail = fast * fast_i_tail + (1 - fast) * lp_i_tail;
        g_vb = fast * fast_g_vb + (1 - fast) * lp_g_vb;

        // M1 in weak inversion. Each exponential bends over to i_ceiling, far above the currents
        // of regulation, so that a solver's trial point far from it stays finite.
        i_m1 = i_ceiling * exp(-softplus(ln(i_ceiling / i_b - 1) - (e - V(vb) + v_vb) / n_ut1));
        // M2 in weak inversion with its source degeneration, V(s2) = r_s2 (i_m2 - i_m2 at rest)
        i_m2 = i_ceiling * exp(-softplus(ln(i_ceiling / i_m2_rest - 1) - (V(x) - v_x - V(s2)) / n_ut2));
        I(s2) <+ V(s2) - r_s2 * (i_m2 - i_m2_rest);
        // Ib falls as X nears VSS
        i_ib = i_b * tanh(V(x) / ib_saturation) / tanh(v_x / ib_saturation);
        // OTA: a differential pair that lowers VB when ERDR is high
        i_ota = i_tail * tanh(g_ota * e / i_tail);
        I(vb) <+ i_ota + g_vb * (V(vb) - v_vb) + c_vb * ddt(V(vb));
        // The kick capacitor steps VB by the two modes' difference at a MODE edge.
        I(vb) <+ c_kick * ddt(V(vb) - vdd_nominal * (1 - fast));
        I(vb, x) <+ c_vb_x * ddt(V(vb, x));
        I(ERDR, vb) <+ c_vb_erdr * ddt(V(ERDR, vb));
        // VB stays between VSS and VDD, and X between VSS and ERDR, where M1 leaves saturation
        I(vb) <+ g_hold * rail_width * (softplus((V(vb) - V(VDD, VSS)) / rail_width)
                                        - softplus(-V(vb) / rail_width));
        I(x) <+ g_hold * rail_width * (softplus((V(x) - V(ERDR, VSS)) / rail_width) - softplus(-V(x) / rail_width));
        // X: M1 in, Ib out, Rc-Cc to VSS
        I(x) <+ i_ib - i_m1 - g_ds1 * (e - V(x) + v_x) + g_x * (V(x) - v_x) + c_x * ddt(V(x));
        I(ERDR, x) <+ c_erdr_x * ddt(V(ERDR, x));
        I(x, cx) <+ V(x, cx) / r_c;
        I(cx) <+ c_c * ddt(V(cx));
        // Fast mode's half of the compensation capacitor floats in low-power mode. Its link stays
        // a millionth on then, which gives it a DC level.
        I(cx, cx_fast) <+ (fast + 1e-6) * g_hold * V(cx, cx_fast);
        I(cx_fast) <+ c_c_fast * ddt(V(cx_fast));
        // the nodes are held at their operating point while EN is low
        I(vb) <+ (1 - enable) * g_hold * (V(vb) - v_vb);
        I(x) <+ (1 - enable) * g_hold * (V(x) - v_x);
        // current into ERDR: Is, which equals M1 and M2 at rest, less M1 and M2
        i_follower = i_b + i_m2_rest - i_m1 - i_m2 - g_ds1 * (e - V(x) + v_x);
        // ERDR's own conductance stays outside the limits below, so that no trial point of a
        // solver finds ERDR's current flat
        I(ERDR, VSS) <+ enable * g_erdr * e;

        // timed source: the share rises to one while RDRX is high and falls as a power of time
        // after it falls. The leak, a thousandth of the fall's rate, gives the node a DC path.
        reset = V(rdrx_late);
        // The age counts from zero when RDRX falls and levels off at a thousand times timed_off, and
        // the share's fall waits until it passes timed_hold.
        I(age) <+ timed_on * ddt(V(age)) - (1 - reset) * (timed_on / timed_off) * (1 - 1e-3 * V(age)) + reset * V(age);
        share = V(timed);
        I(timed) <+ timed_on * ddt(V(timed)) - reset * (1 - share)
                    + (1 - reset) * (timed_on / timed_off)
                      * (0.5 * (1 + tanh((V(age) - timed_hold / timed_off - 0.02) / 0.01))
                         * timed_power * share * pow(share * share + 1e-12, 0.5 / timed_power) + 1e-3 * share);
        // The source's drain node, charged up while it is off, empties into ERDR as it switches on.
        // That charge goes with the share's rise while RDRX is high, and not with its fall.
        i_reset = enable * (i_timed * share + q_timed * reset * (1 - share) / timed_on);
        // the gate line's kick, as a share of the current of every source, the standing source and the
        // timed source alike: what the share's and RDRX's changes moved it by, decaying as it settles
        I(gate_kick) <+ V(gate_kick) + timed_kick_time
                        * ddt(V(gate_kick) - (timed_kick + rdrx_kick) * share + rdrx_kick * V(rdrx_edge));
        i_reset = i_reset + enable * V(gate_kick)
                            * (fast * fast_i_source + (1 - fast) * lp_i_source + i_timed * share);
        // RDRX's inverse, one inverter after the pin, drives the pass return and reaches VB; the timed
        // source's switch follows a few stages later.
        I(ERDR, VSS) <+ c_rdrx * ddt(V(ERDR, VSS) - vdd_nominal * (1 - V(rdrx_edge)));
        I(vb) <+ c_rdrx_vb * ddt(vdd_nominal * (1 - V(rdrx_edge)));

        i_reg = enable * i_follower + i_reset;

        // source and sink limits
        // Soft corners a few percent wide keep the derivative continuous through each limit. Each
        // limit is applied in turn, so that a current far beyond it comes out as the limit itself.
        i_source = fast * fast_i_source + (1 - fast) * lp_i_source + i_reset;
        i_sink = fast * fast_i_sink + (1 - fast) * lp_i_sink;
        width = limit_width * i_source;
        i_limited = i_source - width * softplus((i_source - i_reg) / width);
        width = limit_width * i_sink;
        i_limited = -i_sink + width * softplus((i_limited + i_sink) / width);

        // sourced current comes from VDD, sunk current goes to VSS
        width = 1e-3 * i_sink;
        sourced = width * softplus(i_limited / width);
        I(VDD, ERDR) <+ sourced;
        I(ERDR, VSS) <+ sourced - i_limited;
        I(ERDR, VSS) <+ c_erdr * ddt(V(ERDR, VSS));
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

        I(rsfast1) <+ V(rsfast1) - fast_reset_gs1 * supply;
        I(rsfast1) <+ ddt(V(rsfast1)) / (`M_TWO_PI * fast_reset_fs1);
        I(rsfast2) <+ V(rsfast2) - fast_reset_gs2 * supply;
        I(rsfast2) <+ ddt(V(rsfast2)) / (`M_TWO_PI * fast_reset_fs2);
        I(rsfast3) <+ V(rsfast3) - fast_reset_gs3 * supply;
        I(rsfast3) <+ ddt(V(rsfast3)) / (`M_TWO_PI * fast_reset_fs3);
        I(rslp1) <+ V(rslp1) - lp_reset_gs1 * supply;
        I(rslp1) <+ ddt(V(rslp1)) / (`M_TWO_PI * lp_reset_fs1);
        I(rslp2) <+ V(rslp2) - lp_reset_gs2 * supply;
        I(rslp2) <+ ddt(V(rslp2)) / (`M_TWO_PI * lp_reset_fs2);
        I(rslp3) <+ V(rslp3) - lp_reset_gs3 * supply;
        I(rslp3) <+ ddt(V(rslp3)) / (`M_TWO_PI * lp_reset_fs3);

        // Each mode's coupling moves to its RDRX-high fit with the timed source's share.
        i_supply_fast = fast_gs_direct * supply + V(sfast1) + V(sfast2) + V(sfast3);
        i_supply_reset = fast_reset_gs_direct * supply + V(rsfast1) + V(rsfast2) + V(rsfast3);
        i_supply_fast = i_supply_fast + share * (i_supply_reset - i_supply_fast);
        i_supply_lp = lp_gs_direct * supply + V(slp1) + V(slp2) + V(slp3);
        i_supply_reset = lp_reset_gs_direct * supply + V(rslp1) + V(rslp2) + V(rslp3);
        i_supply_lp = i_supply_lp + share * (i_supply_reset - i_supply_lp);
        I(VDD, ERDR) <+ enable * (fast * i_supply_fast + (1 - fast) * i_supply_lp);
        I(VDD, ERDR) <+ c_supply * ddt(V(VDD, ERDR));

        // quiescent current
        I(VDD, VSS) <+ enable * (fast * fast_i_quiescent + (1 - fast) * lp_i_quiescent);

        // BN diode
        I(IBIAS, BN) <+ V(IBIAS, BN) / r_link;
        I(BN, VSS) <+ bn_current * limexp(bn_gm_id * (V(BN, VSS) - bn_voltage));
        I(BN, VSS) <+ c_bn * ddt(V(BN, VSS));
        I(BN, VSS) <+ (1 - powered) * g_off * V(BN, VSS);
    end
endmodule
