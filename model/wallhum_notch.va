// wallhum-notch behavioural model: the gm-C ladder's node equations
`include "disciplines.vams"

module wallhum_notch(in, out, ref);
    inout in, out, ref;
    electrical in, out, ref;
    electrical n1, nl, n3;

    // ota unit at the code and range in use, its output conductance
    parameter real gm = 50n from (0:inf);
    parameter real go = 0 from [0:inf);

    // cap_cmim of each multiplier (C') and node loads to ref
    parameter real c1 = 26.87p from (0:inf);
    parameter real c2 = 25.57p from (0:inf);
    parameter real c3 = 26.87p from (0:inf);
    parameter real cl = 24.56p from (0:inf);
    parameter real cn1 = 0 from [0:inf);
    parameter real cnl = 0 from [0:inf);
    parameter real cn3 = 0 from [0:inf);

    // conveyors: current gain, Z conductance, x-node capacitance not copied (K2 only: its x moves)
    parameter real alpha1 = 10 from (0:inf);
    parameter real alpha2p = 10 from (0:inf);
    parameter real alpha2n = 11 from (0:inf);
    parameter real alpha3 = 10 from (0:inf);
    parameter real alphal = 10 from (0:inf);
    parameter real gz1 = 0 from [0:inf);
    parameter real gz2p = 0 from [0:inf);
    parameter real gz2n = 0 from [0:inf);
    parameter real gz3 = 0 from [0:inf);
    parameter real gzl = 0 from [0:inf);
    parameter real ce2 = 0 from [0:inf);

    // buffer gain
    parameter real abuf = 1 from (0:inf);

    real ic1, ic3, icl, ic2, ix2;

    analog begin
        // U1 (2 units), U2 and U4 (3 units) into n1
        I(ref, n1) <+ 2 * gm * V(in, ref) - gm * V(n1, ref) - 3 * gm * V(nl, ref);
        I(n1, ref) <+ 6 * go * V(n1, ref);

        // U3 into nl
        I(ref, nl) <+ gm * (V(n1, ref) - V(n3, ref));
        I(nl, ref) <+ go * V(nl, ref);

        // U5 (3 units) and U6 into n3
        I(ref, n3) <+ 3 * gm * V(nl, ref) - gm * V(n3, ref);
        I(n3, ref) <+ 4 * go * V(n3, ref);

        // grounded multipliers: x held at ref, I_z = alpha I_x
        ic1 = c1 * ddt(V(n1, ref));
        I(n1, ref) <+ (1 + alpha1) * ic1 + gz1 * V(n1, ref);
        icl = cl * ddt(V(nl, ref));
        I(nl, ref) <+ (1 + alphal) * icl + gzl * V(nl, ref);
        ic3 = c3 * ddt(V(n3, ref));
        I(n3, ref) <+ (1 + alpha3) * ic3 + gz3 * V(n3, ref);

        // floating multiplier K2: x follows n3, and the x node's own capacitance takes its share
        // of C2' current before the Z+ (into n1) and Z- (into n3) copies
        ic2 = c2 * ddt(V(n1, n3));
        ix2 = ic2 - ce2 * ddt(V(n3, ref));
        I(n1, ref) <+ ic2 + alpha2p * ix2 + gz2p * V(n1, ref);
        I(ref, n3) <+ alpha2n * ix2;
        I(n3, ref) <+ gz2n * V(n3, ref);

        // node loads
        I(n1, ref) <+ cn1 * ddt(V(n1, ref));
        I(nl, ref) <+ cnl * ddt(V(nl, ref));
        I(n3, ref) <+ cn3 * ddt(V(n3, ref));

        // buffer
        V(out, ref) <+ abuf * V(n3, ref);
    end
endmodule
