// hoatwin_core about its operating point, for signals only: the model holds no bias, so its
// decks drive vdd at 0 V and give iref no reference current.
`include "disciplines.vams"

module hoatwin_core(rfin, tank, gate, emit, coll, notch, rfout, vdd, gnd, iref, en);
    inout rfin, tank, gate, emit, coll, notch, rfout, vdd, gnd, iref, en;

    // en switches the bias, which the model does not hold, so it has no signal behaviour here
    electrical rfin, tank, gate, emit, coll, notch, rfout, vdd, gnd, iref, en;

    // labelled nets of the core
    electrical base, mid, vb2;

    // intrinsic base and emitter of q1 and q2
    electrical b1, e1, b2, e2;

    // envelope of q1, its vbe^2 low-passed and held in units of venv
    electrical env;

    // the mirror loop seen at iref, resistive at low frequency, inductive as its loop gain falls
    electrical loop;
    branch (loop, gnd) mirror;

    // mims
    parameter real cg = 1.8e-12 from (0:inf);
    parameter real ccouple = 3.3e-12 from (0:inf);
    parameter real cbe = 0.15e-12 from (0:inf);
    parameter real cp = 0.58e-12 from (0:inf);
    parameter real c1 = 0.57e-12 from (0:inf);
    parameter real cout = 3.0e-12 from (0:inf);
    parameter real cdec = 40e-12 from (0:inf);
    parameter real cbypass = 22e-12 from (0:inf);
    parameter real cvb2 = 5e-12 from (0:inf);

    // base feed, divider and the mirror seen at iref
    parameter real rfeed = 2.02e3 from (0:inf);
    parameter real rtop = 2.15e3 from (0:inf);
    parameter real rbottom = 6.76e3 from (0:inf);
    parameter real rmirror = 175 from (0:inf);
    parameter real lmirror = 0.3e-6 from [0:inf);

    // q1 group, ic1 = g1*vbe + g2*vbe^2 + g3*vbe^3 on the intrinsic vbe
    parameter real rb1 = 1.27 from (0:inf);
    parameter real re1 = 0.36 from (0:inf);
    parameter real g1 = 0.18 from (0:inf);
    parameter real g2 = 3.4;
    parameter real g3 = 44;
    parameter real gpi1 = 2e-4 from [0:inf);
    parameter real cpi1 = 280e-15 from [0:inf);
    parameter real cmu1 = 155e-15 from [0:inf);
    parameter real go1 = 1.7e-4 from [0:inf);
    parameter real ccs1 = 56e-15 from [0:inf);

    // bias shift under a large signal, ic1 scaled by exp(kenv*x^2/(abs(x) + xenv)) with x the low-passed vbe^2.
    // the scale is flat at small signal, so s21 and the third-order products stay those of the cubic
    parameter real kenv = 0;
    parameter real tenv = 1e-9 from (0:inf);
    parameter real xenv = 3.3e-4 from (0:inf);

    // q2 group, linear current buffer from mid to coll
    parameter real rb2 = 2.5 from (0:inf);
    parameter real re2 = 0.71 from (0:inf);
    parameter real gm2 = 0.17 from (0:inf);
    parameter real gpi2 = 2e-4 from [0:inf);
    parameter real cpi2 = 165e-15 from [0:inf);
    parameter real cmu2 = 71e-15 from [0:inf);
    parameter real go2 = 7.7e-5 from [0:inf);
    parameter real ccs2 = 14e-15 from [0:inf);

    // extracted wiring to gnd
    parameter real cw_rfin = 0 from [0:inf);
    parameter real cw_tank = 0 from [0:inf);
    parameter real cw_gate = 0 from [0:inf);
    parameter real cw_emit = 0 from [0:inf);
    parameter real cw_coll = 0 from [0:inf);
    parameter real cw_notch = 0 from [0:inf);
    parameter real cw_rfout = 0 from [0:inf);
    parameter real cw_vdd = 0 from [0:inf);
    parameter real cw_iref = 0 from [0:inf);
    parameter real cw_base = 0 from [0:inf);
    parameter real cw_mid = 0 from [0:inf);
    parameter real cw_vb2 = 0 from [0:inf);

    // extracted wiring between nets
    parameter real cw_base_emit = 0 from [0:inf);
    parameter real cw_emit_mid = 0 from [0:inf);
    parameter real cw_iref_vdd = 0 from [0:inf);
    parameter real cw_mid_vb2 = 0 from [0:inf);
    parameter real cw_iref_mid = 0 from [0:inf);
    parameter real cw_coll_mid = 0 from [0:inf);
    parameter real cw_base_gate = 0 from [0:inf);
    parameter real cw_coll_rfout = 0 from [0:inf);
    parameter real cw_gate_iref = 0 from [0:inf);
    parameter real cw_rfin_tank = 0 from [0:inf);
    parameter real cw_coll_vdd = 0 from [0:inf);
    parameter real cw_notch_vdd = 0 from [0:inf);
    parameter real cw_iref_vb2 = 0 from [0:inf);
    parameter real cw_base_mid = 0 from [0:inf);
    parameter real cw_vb2_vdd = 0 from [0:inf);

    real vbe1, ic1, vbe2, x;

    // the envelope node carries vbe^2/venv through renv, so its voltage stays well above vntol
    localparam real venv = 1e-3;
    localparam real renv = 1e3;

    analog begin
        // mims
        I(rfin, tank) <+ cg * ddt(V(rfin, tank));
        I(gate, base) <+ ccouple * ddt(V(gate, base));
        I(base, emit) <+ cbe * ddt(V(base, emit));
        I(coll, vdd) <+ cp * ddt(V(coll, vdd));
        I(notch, vdd) <+ c1 * ddt(V(notch, vdd));
        I(coll, rfout) <+ cout * ddt(V(coll, rfout));
        I(vdd, gnd) <+ cdec * ddt(V(vdd, gnd));
        I(iref, gnd) <+ cbypass * ddt(V(iref, gnd));
        I(vb2, gnd) <+ cvb2 * ddt(V(vb2, gnd));

        // bias network
        I(iref, base) <+ V(iref, base) / rfeed;
        I(vdd, vb2) <+ V(vdd, vb2) / rtop;
        I(vb2, gnd) <+ V(vb2, gnd) / rbottom;
        I(iref, loop) <+ V(iref, loop) / rmirror;
        V(mirror) <+ lmirror * ddt(I(mirror));

        // q1, the base current follows ic1 at the operating point's beta
        I(base, b1) <+ V(base, b1) / rb1;
        I(e1, emit) <+ V(e1, emit) / re1;
        vbe1 = V(b1, e1);
        I(env, gnd) <+ (V(env, gnd) - vbe1 * vbe1 / venv) / renv;
        I(env, gnd) <+ tenv / renv * ddt(V(env, gnd));
        x = venv * V(env, gnd);
        ic1 = (g1 * vbe1 + g2 * vbe1 * vbe1 + g3 * vbe1 * vbe1 * vbe1) * exp(kenv * x * x / (abs(x) + xenv));
        I(mid, e1) <+ ic1 + go1 * V(mid, e1);
        I(b1, e1) <+ ic1 * gpi1 / g1 + cpi1 * ddt(vbe1);
        I(b1, mid) <+ cmu1 * ddt(V(b1, mid));
        I(mid, gnd) <+ ccs1 * ddt(V(mid, gnd));

        // q2
        I(vb2, b2) <+ V(vb2, b2) / rb2;
        I(e2, mid) <+ V(e2, mid) / re2;
        vbe2 = V(b2, e2);
        I(coll, e2) <+ gm2 * vbe2 + go2 * V(coll, e2);
        I(b2, e2) <+ gpi2 * vbe2 + cpi2 * ddt(vbe2);
        I(b2, coll) <+ cmu2 * ddt(V(b2, coll));
        I(coll, gnd) <+ ccs2 * ddt(V(coll, gnd));

        // wiring to gnd
        I(rfin, gnd) <+ cw_rfin * ddt(V(rfin, gnd));
        I(tank, gnd) <+ cw_tank * ddt(V(tank, gnd));
        I(gate, gnd) <+ cw_gate * ddt(V(gate, gnd));
        I(emit, gnd) <+ cw_emit * ddt(V(emit, gnd));
        I(coll, gnd) <+ cw_coll * ddt(V(coll, gnd));
        I(notch, gnd) <+ cw_notch * ddt(V(notch, gnd));
        I(rfout, gnd) <+ cw_rfout * ddt(V(rfout, gnd));
        I(vdd, gnd) <+ cw_vdd * ddt(V(vdd, gnd));
        I(iref, gnd) <+ cw_iref * ddt(V(iref, gnd));
        I(base, gnd) <+ cw_base * ddt(V(base, gnd));
        I(mid, gnd) <+ cw_mid * ddt(V(mid, gnd));
        I(vb2, gnd) <+ cw_vb2 * ddt(V(vb2, gnd));

        // wiring between nets
        I(base, emit) <+ cw_base_emit * ddt(V(base, emit));
        I(emit, mid) <+ cw_emit_mid * ddt(V(emit, mid));
        I(iref, vdd) <+ cw_iref_vdd * ddt(V(iref, vdd));
        I(mid, vb2) <+ cw_mid_vb2 * ddt(V(mid, vb2));
        I(iref, mid) <+ cw_iref_mid * ddt(V(iref, mid));
        I(coll, mid) <+ cw_coll_mid * ddt(V(coll, mid));
        I(base, gate) <+ cw_base_gate * ddt(V(base, gate));
        I(coll, rfout) <+ cw_coll_rfout * ddt(V(coll, rfout));
        I(gate, iref) <+ cw_gate_iref * ddt(V(gate, iref));
        I(rfin, tank) <+ cw_rfin_tank * ddt(V(rfin, tank));
        I(coll, vdd) <+ cw_coll_vdd * ddt(V(coll, vdd));
        I(notch, vdd) <+ cw_notch_vdd * ddt(V(notch, vdd));
        I(iref, vb2) <+ cw_iref_vb2 * ddt(V(iref, vb2));
        I(base, mid) <+ cw_base_mid * ddt(V(base, mid));
        I(vb2, vdd) <+ cw_vb2_vdd * ddt(V(vb2, vdd));
    end
endmodule
