`include "constants.vams"
`include "disciplines.vams"

// one double-balanced ring of the core with its if pair, for the receive path at one corner

module hohlweg_ring(rfp, rfn, ifp, ifn);
    inout rfp, rfn, ifp, ifn;
    electrical rfp, rfn, ifp, ifn;
    electrical baseband;

    // lo at the gates
    parameter real flo = 24e9 from (0:inf);
    parameter real amp_p = 0.4 from [0:inf);
    parameter real phase_p = 0.0;
    parameter real amp_n = 0.4 from [0:inf);
    parameter real phase_n = 180.0;
    parameter real amp2_p = 0.0 from [0:inf);
    parameter real phase2_p = 0.0;
    parameter real amp2_n = 0.0 from [0:inf);
    parameter real phase2_n = 0.0;
    parameter real amp3_p = 0.0 from [0:inf);
    parameter real phase3_p = 0.0;
    parameter real amp3_n = 0.0 from [0:inf);
    parameter real phase3_n = 0.0;
    parameter real vgate_main = 0.8;
    parameter real vgate_extra = 0.8;
    parameter real vch = 0.3;

    // conductance of one device against gate voltage, channel at vch
    parameter real beta = 0.01 from (0:inf);
    parameter real vth = 0.4;
    parameter real knee = 0.05 from (0:inf);
    parameter real theta = 0.0 from [0:inf);
    parameter real alpha = 1.0 from (0:inf);

    // node capacitances
    parameter real c_rf = 0.0 from [0:inf);
    parameter real c_bridge = 0.0 from [0:inf);
    parameter real c_if = 0.0 from [0:inf);

    // part of the rf to if capacitance of each switch that follows its own conductance g, as c_cross g / (g + g_cross)
    parameter real c_cross = 0.0;
    parameter real g_cross = 1e-3 from (0:inf);

    // third-order term across the if pair, in phase and in quadrature, driven by the if band alone
    parameter real g3 = 0.0;
    parameter real c3 = 0.0;
    parameter real f_baseband = 4e9 from (0:inf);

    real gate_p, gate_n, main_p, extra_p, main_n, extra_n, g_p, g_n, cross_p, cross_n, v_if, angle;

    analog function real conductance;
        input vgs, beta, vth, knee, theta, alpha;
        real vgs, beta, vth, knee, theta, alpha, x, overdrive;
        begin
            x = (vgs - vth) / knee;
            if (x > 40)
                overdrive = knee * x;
            else
                overdrive = knee * ln(1 + exp(x));
            conductance = beta * pow(overdrive, alpha) / (1 + theta * pow(overdrive, alpha));
        end
    endfunction

    analog begin
        // the second and third harmonics of the lo lines move the peak of each gate swing, so they are kept
        angle = 2 * `M_PI * flo * $abstime;
        gate_p = amp_p * cos(angle + phase_p * `M_PI / 180) + amp2_p * cos(2 * angle + phase2_p * `M_PI / 180)
            + amp3_p * cos(3 * angle + phase3_p * `M_PI / 180);
        gate_n = amp_n * cos(angle + phase_n * `M_PI / 180) + amp2_n * cos(2 * angle + phase2_n * `M_PI / 180)
            + amp3_n * cos(3 * angle + phase3_n * `M_PI / 180);

        // main and extra device of each switch share the lo through their own coupling caps
        main_p = conductance(vgate_main + gate_p - vch, beta, vth, knee, theta, alpha);
        extra_p = conductance(vgate_extra + gate_p - vch, beta, vth, knee, theta, alpha);
        main_n = conductance(vgate_main + gate_n - vch, beta, vth, knee, theta, alpha);
        extra_n = conductance(vgate_extra + gate_n - vch, beta, vth, knee, theta, alpha);
        g_p = main_p + extra_p;
        g_n = main_n + extra_n;
        cross_p = c_cross * (main_p / (main_p + g_cross) + extra_p / (extra_p + g_cross)) / 2;
        cross_n = c_cross * (main_n / (main_n + g_cross) + extra_n / (extra_n + g_cross)) / 2;

        I(rfp, ifp) <+ g_p * V(rfp, ifp);
        I(rfn, ifn) <+ g_p * V(rfn, ifn);
        I(rfp, ifn) <+ g_n * V(rfp, ifn);
        I(rfn, ifp) <+ g_n * V(rfn, ifp);

        // the channel charge moves with the gate, so this capacitance converts between the rf and if pairs
        I(rfp, ifp) <+ ddt(cross_p * V(rfp, ifp));
        I(rfn, ifn) <+ ddt(cross_p * V(rfn, ifn));
        I(rfp, ifn) <+ ddt(cross_n * V(rfp, ifn));
        I(rfn, ifp) <+ ddt(cross_n * V(rfn, ifp));

        I(rfp, rfn) <+ c_bridge * ddt(V(rfp, rfn));
        I(rfp) <+ c_rf * ddt(V(rfp));
        I(rfn) <+ c_rf * ddt(V(rfn));
        I(ifp) <+ c_if * ddt(V(ifp));
        I(ifn) <+ c_if * ddt(V(ifn));

        // first-order low-pass copy of the if pair, so that the ripple at the lo rate stays out of the cubic
        I(baseband) <+ V(baseband) - V(ifp, ifn);
        I(baseband) <+ ddt(V(baseband)) / (2 * `M_PI * f_baseband);

        v_if = V(baseband);
        I(ifp, ifn) <+ g3 * pow(v_if, 3) + ddt(c3 * pow(v_if, 3));
    end
endmodule
