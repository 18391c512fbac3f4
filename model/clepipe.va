// clepipe: behavioural model of the channel filter, for OpenVAF (continuous time only).
//
// Two current biquads in cascade, each written as its state equations, per leg
// (a differential current i is +i into inp and -i into inn, as the specification's
// conventions say). Every state is a current in amperes, carried on an internal node as
// V = rn * i.
//
//   input:   u1 = (V(inp) - V(inn)) / (2 rin1)          cell 1's input resistance rin1
//                                                        against the 2 kohm Norton source
//   cell c:  (1/w0_c) dv_c/dt = u_c - y_c - (v_c + a3_c v_c^3) / q_c
//            (1/w0_c) dy_c/dt = v_c
//            (1/wp_c) dp_c/dt = k_c y_c - p_c
//            v_c: the C1 (X-node) state, which carries the out-of-band tones that C1
//                 shunts; its loss term holds the cell's odd nonlinearity a3_c
//            y_c: the pair's (active inductor's) current;  p_c: the cell's output after
//                 its far pole wp_c (the fold and the next node)
//            so p_c / u_c = k_c w0_c^2 / (s^2 + s w0_c/q_c + w0_c^2) / (1 + s/wp_c)
//   cascade: u2 = p1
//   output:  a current p2 out of outp (and -p2 out of outn) in parallel with the output
//            resistance rout, into the 20 kohm loads returned to vcm
//
// w0_c and q_c of cell 1 are those fitted with the 2 kohm source in place (the source
// loads the cell's Q, design review R1); the model holds for that source only.

`include "disciplines.vams"
`include "constants.vams"

module clepipe_model(inp, inn, outp, outn, vcm, vss);
    inout inp, inn, outp, outn, vcm, vss;
    electrical inp, inn, outp, outn, vcm, vss;
    electrical sv1, sy1, sp1, sv2, sy2, sp2;      // the six states

    // cell 1 (with the 2 kohm source in place)
    parameter real f0_1  = 2.8e6     from (0:inf);    // natural frequency, Hz
    parameter real q1    = 0.5412    from (0:inf);    // quality factor
    parameter real k1    = 1.0       from (0:inf);    // DC current gain of the cell
    parameter real fp_1  = 50e6      from (0:inf);    // far pole, Hz
    parameter real a3_1  = 0.0;                       // cubic term of the X-node loss, 1/A^2
    parameter real rin1  = 20        exclude 0;       // input resistance per leg, ohm: small, of
                                                      // either sign (the pair's negative
                                                      // conductance against the inductor's loss)
    parameter real vx    = 0.18;                      // input common-mode level above vss, V
    // cell 2
    parameter real f0_2  = 2.8e6     from (0:inf);
    parameter real q2    = 1.3066    from (0:inf);
    parameter real k2    = 1.0       from (0:inf);
    parameter real fp_2  = 50e6      from (0:inf);
    parameter real a3_2  = 0.0;
    // output
    parameter real rout  = 1e6       from (0:inf);    // output resistance per leg, ohm
    // state scaling: 1 V on a state node is 1/rn ampere
    parameter real rn    = 1e3       from (0:inf);

    real w1, w2, wp1, wp2, u1, v1, y1, p1, v2, y2, p2;

    analog begin
        w1  = 2 * `M_PI * f0_1;
        w2  = 2 * `M_PI * f0_2;
        wp1 = 2 * `M_PI * fp_1;
        wp2 = 2 * `M_PI * fp_2;

        // input resistance of cell 1, each leg to the X common-mode level
        I(inp, vss) <+ (V(inp, vss) - vx) / rin1;
        I(inn, vss) <+ (V(inn, vss) - vx) / rin1;
        u1 = (V(inp, vss) - V(inn, vss)) / (2 * rin1);

        v1 = V(sv1) / rn;  y1 = V(sy1) / rn;  p1 = V(sp1) / rn;
        v2 = V(sv2) / rn;  y2 = V(sy2) / rn;  p2 = V(sp2) / rn;

        // cell 1: each contribution is its state equation, written as a current that is zero
        I(sv1) <+ ddt(v1) / w1 - (u1 - y1 - (v1 + a3_1 * v1 * v1 * v1) / q1);
        I(sy1) <+ ddt(y1) / w1 - v1;
        I(sp1) <+ ddt(p1) / wp1 - (k1 * y1 - p1);

        // cell 2, fed by cell 1's output current
        I(sv2) <+ ddt(v2) / w2 - (p1 - y2 - (v2 + a3_2 * v2 * v2 * v2) / q2);
        I(sy2) <+ ddt(y2) / w2 - v2;
        I(sp2) <+ ddt(p2) / wp2 - (k2 * y2 - p2);

        // output: p2 out of outp into its load, -p2 out of outn, each leg shunted by rout
        I(outp, vcm) <+ V(outp, vcm) / rout - p2;
        I(outn, vcm) <+ V(outn, vcm) / rout + p2;
    end
endmodule
