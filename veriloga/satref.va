// satref behavioural model: the reference as a network of its core laws and resistors

`include "disciplines.vams"
`include "constants.vams"

module satref(vdd, vss, vref, trim0, trim1, trim2, trim3, trim4);
    inout vdd, vss, vref, trim0, trim1, trim2, trim3, trim4;
    electrical vdd, vss, vref, trim0, trim1, trim2, trim3, trim4;

    // core nodes, the summing node and the taps of the trimmed leg
    electrical x, z, y, p, n, t4, t3, t2, t1, t0;

    // logarithm of the branch current over i0, solved so that the error amplifier
    // holds V(Z) - V(X) at its offset; in this form the dead state is out of reach
    electrical h;

    // The defaults below are no fitted set: with them the model does not agree with the
    // transistors. Each corner's fitted card is written by the model bench of the sign-off
    // run (datasheet, Behavioural model).

    // Each temperature-dependent value is v(T) = v_27 + v_t1 dT + v_t2 dT^2 + v_t3 dT^3, dT = T - 27 C,
    // and each resistor r(T) = r_27 (1 + r_t1 dT + r_t2 dT^2 + r_t3 dT^3).

    // M1, one composite unit: I1 = i0 exp((Vgs1 - vc) / s1) f(Vgs1) / f(vc),
    // f(V) = 1 - exp(-V / VT) for the drain of a diode-connected device
    parameter real vc_27 = 0.297;
    parameter real vc_t1 = -0.82e-3;
    parameter real vc_t2 = 0;
    parameter real vc_t3 = 0;
    parameter real s1_27 = 36e-3 from (0:inf);
    parameter real s1_t1 = 0.12e-3;
    parameter real s1_t2 = 0;
    parameter real s1_t3 = 0;

    // M2, eight units, the same law with vy and s2
    parameter real vy_27 = 0.221;
    parameter real vy_t1 = -1.1e-3;
    parameter real vy_t2 = 0;
    parameter real vy_t3 = 0;
    parameter real s2_27 = 36e-3 from (0:inf);
    parameter real s2_t1 = 0.12e-3;
    parameter real s2_t2 = 0;
    parameter real s2_t3 = 0;

    // branch current at which vc and vy hold, offset of the error amplifier,
    // supply current besides the three head branches
    parameter real i0_27 = 1.9e-6 from (0:inf);
    parameter real i0_t1 = 0;
    parameter real i0_t2 = 0;
    parameter real i0_t3 = 0;
    parameter real vos_27 = 0;
    parameter real vos_t1 = 0;
    parameter real vos_t2 = 0;
    parameter real vos_t3 = 0;
    parameter real iq_27 = 3.1e-6;
    parameter real iq_t1 = 0;
    parameter real iq_t2 = 0;
    parameter real iq_t3 = 0;

    // loss of the copy into P per relative rise of the branch current, as the heads run short of Vsd
    parameter real mc_27 = 0;
    parameter real mc_t1 = 0;
    parameter real mc_t2 = 0;
    parameter real mc_t3 = 0;

    // RB, and RP as P sees it (RP beside the output resistance of MNc)
    parameter real rb_27 = 40e3 from (0:inf);
    parameter real rb_t1 = 0;
    parameter real rb_t2 = 0;
    parameter real rb_t3 = 0;
    parameter real rp_27 = 302e3 from (0:inf);
    parameter real rp_t1 = 0;
    parameter real rp_t2 = 0;
    parameter real rp_t3 = 0;

    // divider at 27 C, and the relative temperature coefficients of its rppd
    parameter real r2c = 183e3 from (0:inf);
    parameter real r2p = 326e3 from (0:inf);
    parameter real rt_fixed = 80e3 from (0:inf);
    parameter real rt0 = 53e3 from (0:inf);
    parameter real rt1 = 106e3 from (0:inf);
    parameter real rt2 = 212e3 from (0:inf);
    parameter real rt3 = 424e3 from (0:inf);
    parameter real rt4 = 848e3 from (0:inf);
    parameter real r1 = 4.7e6 from (0:inf);
    parameter real div_t1 = 0;
    parameter real div_t2 = 0;
    parameter real div_t3 = 0;

    // trim switch: on-resistance, and the width of its turn-on around VDD / 2
    parameter real ron_27 = 2e3 from (0:inf);
    parameter real ron_t1 = 0;
    parameter real ron_t2 = 0;
    parameter real ron_t3 = 0;
    parameter real vswitch = 20e-3 from (0:inf);

    // start-up: well below the fitted current the loop sees an extra vstart, so the dead
    // state is no solution. At low current the arms starve M1 and V(Z) - V(X) turns
    // positive; a term fading as exp(-ib / 100 nA) met that in a second equilibrium
    // (slow_hot, -20 C, R2P at half its value), so it fades as a Gaussian of ib / i0.
    parameter real vstart = 1.0 from (0:inf);
    parameter real kstart = 0.2 from (0:1);

    (* desc = "CTAT voltage V(X)", units = "V" *) real vc_out;
    (* desc = "PTAT voltage V(P)", units = "V" *) real vp_out;
    (* desc = "branch current", units = "A" *) real ib_out;
    (* desc = "gate-source difference Vgs1 - Vgs2", units = "V" *) real dvgs_out;

    real dt, vt, vc, s1, vy, s2, i0, vos, iq, mc, rb, rp, kdiv, ron, ib, ustart;

    analog function real drain;
        input v, vt;
        real v, vt;
        drain = 1 - exp(-max(v, -1.0) / vt);
    endfunction

    analog function real on;
        input vpin, vsupply, width;
        real vpin, vsupply, width;
        on = 0.5 * (1 + tanh((vpin - 0.5 * vsupply) / width));
    endfunction

    analog begin
        dt = $temperature - `P_CELSIUS0 - 27;
        vt = $vt;
        vc = vc_27 + dt * (vc_t1 + dt * (vc_t2 + dt * vc_t3));
        s1 = s1_27 + dt * (s1_t1 + dt * (s1_t2 + dt * s1_t3));
        vy = vy_27 + dt * (vy_t1 + dt * (vy_t2 + dt * vy_t3));
        s2 = s2_27 + dt * (s2_t1 + dt * (s2_t2 + dt * s2_t3));
        i0 = i0_27 + dt * (i0_t1 + dt * (i0_t2 + dt * i0_t3));
        vos = vos_27 + dt * (vos_t1 + dt * (vos_t2 + dt * vos_t3));
        iq = iq_27 + dt * (iq_t1 + dt * (iq_t2 + dt * iq_t3));
        // A copy that grows with the current is no circuit's: a fit of -1e-4 at fast
        // gave the network a second solution at 1e28 A, so the loss is held at zero or more.
        mc = max(mc_27 + dt * (mc_t1 + dt * (mc_t2 + dt * mc_t3)), 0);
        rb = rb_27 * (1 + dt * (rb_t1 + dt * (rb_t2 + dt * rb_t3)));
        rp = rp_27 * (1 + dt * (rp_t1 + dt * (rp_t2 + dt * rp_t3)));
        kdiv = 1 + dt * (div_t1 + dt * (div_t2 + dt * div_t3));
        ron = ron_27 * (1 + dt * (ron_t1 + dt * (ron_t2 + dt * ron_t3)));

        // pair and RB
        I(x, vss) <+ i0 * limexp((V(x, vss) - vc) / s1) * drain(V(x, vss), vt) / drain(vc, vt);
        I(y, vss) <+ i0 * limexp((V(y, vss) - vy) / s2) * drain(V(y, vss), vt) / drain(vy, vt);
        I(z, y) <+ V(z, y) / rb;

        // heads: one branch current into X, one into Z, and its copy into P
        ib = i0 * limexp(V(h, vss));
        ustart = ib / (kstart * i0);
        // The square is a product, because OpenVAF's derivative of ** is NaN at ib = 0.
        I(h, vss) <+ 1e-3 * (V(z, x) - vos - vstart * exp(-ustart * ustart)) + 1e-12 * V(h, vss);
        I(vdd, x) <+ ib;
        I(vdd, z) <+ ib;
        I(vdd, p) <+ ib * (1 - mc * (ib / i0 - 1));
        I(vdd, vss) <+ iq;
        I(p, vss) <+ V(p, vss) / rp;

        // summing arms and the trimmed leg from N to VREF, R1 to ground
        I(x, n) <+ V(x, n) / (r2c * kdiv);
        I(p, n) <+ V(p, n) / (r2p * kdiv);
        I(n, t4) <+ V(n, t4) / (rt_fixed * kdiv);
        I(t4, t3) <+ V(t4, t3) * (1 / (rt4 * kdiv) + on(V(trim4, vss), V(vdd, vss), vswitch) / ron);
        I(t3, t2) <+ V(t3, t2) * (1 / (rt3 * kdiv) + on(V(trim3, vss), V(vdd, vss), vswitch) / ron);
        I(t2, t1) <+ V(t2, t1) * (1 / (rt2 * kdiv) + on(V(trim2, vss), V(vdd, vss), vswitch) / ron);
        I(t1, t0) <+ V(t1, t0) * (1 / (rt1 * kdiv) + on(V(trim1, vss), V(vdd, vss), vswitch) / ron);
        I(t0, vref) <+ V(t0, vref) * (1 / (rt0 * kdiv) + on(V(trim0, vss), V(vdd, vss), vswitch) / ron);
        I(vref, vss) <+ V(vref, vss) / (r1 * kdiv);

        vc_out = V(x, vss);
        vp_out = V(p, vss);
        ib_out = ib;
        dvgs_out = V(x, y);
    end
endmodule
