// the pole pair is the buffer's own, fitted with the outputs unloaded; the load of the bench draws its
// current through the output stage, whose recovery node carries the track-start step's tail. The inputs draw no current, so the pole of the 50 ohm source and the
// input capacitance is part of the fitted pair. The polynomial and the output stage are fitted at three anchor
// codes and follow the code's bias current between them

`include "disciplines.vams"
`include "constants.vams"

module beige_driver_va(vdd, vss, inp, inn, outp, outn, iref, b3, b2, b1, b0, o4, o3, o2, o1, o0);
    inout vdd, vss, inp, inn, outp, outn, iref, b3, b2, b1, b0, o4, o3, o2, o1, o0;
    electrical vdd, vss, inp, inn, outp, outn, iref, b3, b2, b1, b0, o4, o3, o2, o1, o0;
    electrical y, z, ep, en, wp, wn, w1p, w1n, w2p, w2n, w3p, w3n;

    // gain at 10 MHz and the pole pair (natural frequency in Hz, quality factor) for each bias code
    parameter real gain0 = 0.77 from (0:inf);
    parameter real gain1 = 0.77 from (0:inf);
    parameter real gain2 = 0.77 from (0:inf);
    parameter real gain3 = 0.77 from (0:inf);
    parameter real gain4 = 0.77 from (0:inf);
    parameter real gain5 = 0.77 from (0:inf);
    parameter real gain6 = 0.77 from (0:inf);
    parameter real gain7 = 0.77 from (0:inf);
    parameter real gain8 = 0.77 from (0:inf);
    parameter real gain9 = 0.77 from (0:inf);
    parameter real gain10 = 0.77 from (0:inf);
    parameter real gain11 = 0.77 from (0:inf);
    parameter real gain12 = 0.77 from (0:inf);
    parameter real gain13 = 0.77 from (0:inf);
    parameter real gain14 = 0.77 from (0:inf);
    parameter real gain15 = 0.77 from (0:inf);
    parameter real f0_0 = 2.9e9 from (0:inf);
    parameter real f0_1 = 2.9e9 from (0:inf);
    parameter real f0_2 = 2.9e9 from (0:inf);
    parameter real f0_3 = 2.9e9 from (0:inf);
    parameter real f0_4 = 2.9e9 from (0:inf);
    parameter real f0_5 = 2.9e9 from (0:inf);
    parameter real f0_6 = 2.9e9 from (0:inf);
    parameter real f0_7 = 2.9e9 from (0:inf);
    parameter real f0_8 = 2.9e9 from (0:inf);
    parameter real f0_9 = 2.9e9 from (0:inf);
    parameter real f0_10 = 2.9e9 from (0:inf);
    parameter real f0_11 = 2.9e9 from (0:inf);
    parameter real f0_12 = 2.9e9 from (0:inf);
    parameter real f0_13 = 2.9e9 from (0:inf);
    parameter real f0_14 = 2.9e9 from (0:inf);
    parameter real f0_15 = 2.9e9 from (0:inf);
    parameter real q0 = 0.54 from (0:inf);
    parameter real q1 = 0.54 from (0:inf);
    parameter real q2 = 0.54 from (0:inf);
    parameter real q3 = 0.54 from (0:inf);
    parameter real q4 = 0.54 from (0:inf);
    parameter real q5 = 0.54 from (0:inf);
    parameter real q6 = 0.54 from (0:inf);
    parameter real q7 = 0.54 from (0:inf);
    parameter real q8 = 0.54 from (0:inf);
    parameter real q9 = 0.54 from (0:inf);
    parameter real q10 = 0.54 from (0:inf);
    parameter real q11 = 0.54 from (0:inf);
    parameter real q12 = 0.54 from (0:inf);
    parameter real q13 = 0.54 from (0:inf);
    parameter real q14 = 0.54 from (0:inf);
    parameter real q15 = 0.54 from (0:inf);

    // polynomial, normalised to the linear term, from a 10 MHz large-signal run at the middle anchor code
    parameter real c2 = 0;
    parameter real c3 = 0;

    // output stage of each pin at the middle anchor code, for a current i out of the pin and the pin's own
    // signal e: a resistance, a linear recovery node, and three recovery nodes driven by
    // p(b, e) = r2 b^2 + r3 b^3 + rv e b + rvv e^2 b with b = imax tanh(i / imax)
    parameter real rout = 0;
    parameter real rrec = 0;
    parameter real trec = 100e-12 from (0:inf);
    parameter real imax = 1e-3 from (0:inf);
    parameter real trec_1 = 100e-12 from (0:inf);
    parameter real r2_1 = 0;
    parameter real r3_1 = 0;
    parameter real rv_1 = 0;
    parameter real rvv_1 = 0;
    parameter real trec_2 = 300e-12 from (0:inf);
    parameter real r2_2 = 0;
    parameter real r3_2 = 0;
    parameter real rv_2 = 0;
    parameter real rvv_2 = 0;
    parameter real trec_3 = 1e-9 from (0:inf);
    parameter real r2_3 = 0;
    parameter real r3_3 = 0;
    parameter real rv_3 = 0;
    parameter real rvv_3 = 0;

    // the same terms at the low and the high anchor codes, with the middle anchor's under the names above
    parameter real c2_low = 0;
    parameter real c3_low = 0;
    parameter real rout_low = 0;
    parameter real rrec_low = 0;
    parameter real trec_low = 100e-12 from (0:inf);
    parameter real r2_1_low = 0;
    parameter real r3_1_low = 0;
    parameter real rv_1_low = 0;
    parameter real rvv_1_low = 0;
    parameter real r2_2_low = 0;
    parameter real r3_2_low = 0;
    parameter real rv_2_low = 0;
    parameter real rvv_2_low = 0;
    parameter real r2_3_low = 0;
    parameter real r3_3_low = 0;
    parameter real rv_3_low = 0;
    parameter real rvv_3_low = 0;
    parameter real c2_high = 0;
    parameter real c3_high = 0;
    parameter real rout_high = 0;
    parameter real rrec_high = 0;
    parameter real trec_high = 100e-12 from (0:inf);
    parameter real r2_1_high = 0;
    parameter real r3_1_high = 0;
    parameter real rv_1_high = 0;
    parameter real rvv_1_high = 0;
    parameter real r2_2_high = 0;
    parameter real r3_2_high = 0;
    parameter real rv_2_high = 0;
    parameter real rvv_2_high = 0;
    parameter real r2_3_high = 0;
    parameter real r3_3_high = 0;
    parameter real rv_3_high = 0;
    parameter real rvv_3_high = 0;

    // supply current at each bias code, which follows the bias DAC, and at the three anchor codes
    parameter real ibias0 = 0.004952 from (0:inf);
    parameter real ibias1 = 0.005333 from (0:inf);
    parameter real ibias2 = 0.005714 from (0:inf);
    parameter real ibias3 = 0.006095 from (0:inf);
    parameter real ibias4 = 0.006476 from (0:inf);
    parameter real ibias5 = 0.006857 from (0:inf);
    parameter real ibias6 = 0.007238 from (0:inf);
    parameter real ibias7 = 0.007619 from (0:inf);
    parameter real ibias8 = 0.008 from (0:inf);
    parameter real ibias9 = 0.008381 from (0:inf);
    parameter real ibias10 = 0.008762 from (0:inf);
    parameter real ibias11 = 0.009143 from (0:inf);
    parameter real ibias12 = 0.009524 from (0:inf);
    parameter real ibias13 = 0.009905 from (0:inf);
    parameter real ibias14 = 0.01029 from (0:inf);
    parameter real ibias15 = 0.01067 from (0:inf);
    parameter real ibias_low = 4.952e-3 from (0:inf);
    parameter real ibias_middle = 8e-3 from (0:inf);
    parameter real ibias_high = 10.67e-3 from (0:inf);

    // input-referred offset at offset code 0 and its change for one code step, in volts
    parameter real offset0 = 0;
    parameter real offset_step = 0;

    // output common mode, supply current and reference-input resistance at the operating point
    parameter real vocm = 0.3;
    parameter real idd = 0 from [0:inf);
    parameter real riref = 10e3 from (0:inf);

    real threshold, x, u, gain, f0, q, w0, ipos, ineg, epos, eneg, bpos, bneg;
    real ibias, position, c2c, c3c, routc, rrecc, trecc;
    real r2_1c, r3_1c, rv_1c, rvv_1c, r2_2c, r3_2c, rv_2c, rvv_2c, r2_3c, r3_3c, rv_3c, rvv_3c;

    // a term at the code's position between the anchors, linear in bias current on each side
    analog function real follow;
        input position, low, middle, high;
        real position, low, middle, high;
        follow = position < 0 ? middle + position * (middle - low) : middle + position * (high - middle);
    endfunction

    // the drive p(b, e) of one pin's nonlinear recovery node
    analog function real drop_terms;
        input b, e, a2, a3, av, avv;
        real b, e, a2, a3, av, avv;
        drop_terms = a2 * b * b + a3 * b * b * b + av * e * b + avv * e * e * b;
    endfunction
    integer bcode, ocode;

    analog begin
        // trim codes
        threshold = 0.5 * V(vdd, vss);
        bcode = (V(b3, vss) > threshold ? 8 : 0) + (V(b2, vss) > threshold ? 4 : 0)
              + (V(b1, vss) > threshold ? 2 : 0) + (V(b0, vss) > threshold ? 1 : 0);
        ocode = (V(o4, vss) > threshold ? 16 : 0) + (V(o3, vss) > threshold ? 8 : 0)
              + (V(o2, vss) > threshold ? 4 : 0) + (V(o1, vss) > threshold ? 2 : 0)
              + (V(o0, vss) > threshold ? 1 : 0);

        gain = gain8; f0 = f0_8; q = q8; ibias = ibias8;
        case (bcode)
            0: begin gain = gain0; f0 = f0_0; q = q0; ibias = ibias0; end
            1: begin gain = gain1; f0 = f0_1; q = q1; ibias = ibias1; end
            2: begin gain = gain2; f0 = f0_2; q = q2; ibias = ibias2; end
            3: begin gain = gain3; f0 = f0_3; q = q3; ibias = ibias3; end
            4: begin gain = gain4; f0 = f0_4; q = q4; ibias = ibias4; end
            5: begin gain = gain5; f0 = f0_5; q = q5; ibias = ibias5; end
            6: begin gain = gain6; f0 = f0_6; q = q6; ibias = ibias6; end
            7: begin gain = gain7; f0 = f0_7; q = q7; ibias = ibias7; end
            8: begin gain = gain8; f0 = f0_8; q = q8; ibias = ibias8; end
            9: begin gain = gain9; f0 = f0_9; q = q9; ibias = ibias9; end
            10: begin gain = gain10; f0 = f0_10; q = q10; ibias = ibias10; end
            11: begin gain = gain11; f0 = f0_11; q = q11; ibias = ibias11; end
            12: begin gain = gain12; f0 = f0_12; q = q12; ibias = ibias12; end
            13: begin gain = gain13; f0 = f0_13; q = q13; ibias = ibias13; end
            14: begin gain = gain14; f0 = f0_14; q = q14; ibias = ibias14; end
            15: begin gain = gain15; f0 = f0_15; q = q15; ibias = ibias15; end
        endcase
        w0 = `M_TWO_PI * f0;

        // terms that follow the bias code
        position = ibias <= ibias_middle ? (ibias - ibias_middle) / (ibias_middle - ibias_low)
                                         : (ibias - ibias_middle) / (ibias_high - ibias_middle);
        c2c = follow(position, c2_low, c2, c2_high);
        c3c = follow(position, c3_low, c3, c3_high);
        routc = follow(position, rout_low, rout, rout_high);
        rrecc = follow(position, rrec_low, rrec, rrec_high);
        trecc = follow(position, trec_low, trec, trec_high);
        r2_1c = follow(position, r2_1_low, r2_1, r2_1_high);
        r3_1c = follow(position, r3_1_low, r3_1, r3_1_high);
        rv_1c = follow(position, rv_1_low, rv_1, rv_1_high);
        rvv_1c = follow(position, rvv_1_low, rvv_1, rvv_1_high);
        r2_2c = follow(position, r2_2_low, r2_2, r2_2_high);
        r3_2c = follow(position, r3_2_low, r3_2, r3_2_high);
        rv_2c = follow(position, rv_2_low, rv_2, rv_2_high);
        rvv_2c = follow(position, rvv_2_low, rvv_2, rvv_2_high);
        r2_3c = follow(position, r2_3_low, r2_3, r2_3_high);
        r3_3c = follow(position, r3_3_low, r3_3, r3_3_high);
        rv_3c = follow(position, rv_3_low, rv_3, rv_3_high);
        rvv_3c = follow(position, rvv_3_low, rvv_3, rvv_3_high);

        // offset and polynomial
        x = V(inp, inn) + offset0 + offset_step * ocode;
        u = gain * (x + c2c * x * x + c3c * x * x * x);

        // pole pair: y / u = 1 / (1 + s / (w0 q) + s^2 / w0^2) with z = ddt(y) / w0
        I(z) <+ V(z) - ddt(V(y)) / w0;
        I(y) <+ V(y) + V(z) / q + ddt(V(z)) / w0 - u;

        // outputs behind the output stage
        epos = 0.5 * V(y);
        eneg = -0.5 * V(y);
        V(ep, vss) <+ vocm + epos;
        V(en, vss) <+ vocm + eneg;
        ipos = I(ep, outp);
        ineg = I(en, outn);

        bpos = imax * tanh(ipos / imax);
        bneg = imax * tanh(ineg / imax);

        // recovery nodes: w + trec dw/dt = rrec i, wk + trec_k dwk/dt = p(b, e) with the terms of node k
        I(wp) <+ V(wp) + trecc * ddt(V(wp)) - rrecc * ipos;
        I(wn) <+ V(wn) + trecc * ddt(V(wn)) - rrecc * ineg;
        I(w1p) <+ V(w1p) + trec_1 * ddt(V(w1p)) - drop_terms(bpos, epos, r2_1c, r3_1c, rv_1c, rvv_1c);
        I(w1n) <+ V(w1n) + trec_1 * ddt(V(w1n)) - drop_terms(bneg, eneg, r2_1c, r3_1c, rv_1c, rvv_1c);
        I(w2p) <+ V(w2p) + trec_2 * ddt(V(w2p)) - drop_terms(bpos, epos, r2_2c, r3_2c, rv_2c, rvv_2c);
        I(w2n) <+ V(w2n) + trec_2 * ddt(V(w2n)) - drop_terms(bneg, eneg, r2_2c, r3_2c, rv_2c, rvv_2c);
        I(w3p) <+ V(w3p) + trec_3 * ddt(V(w3p)) - drop_terms(bpos, epos, r2_3c, r3_3c, rv_3c, rvv_3c);
        I(w3n) <+ V(w3n) + trec_3 * ddt(V(w3n)) - drop_terms(bneg, eneg, r2_3c, r3_3c, rv_3c, rvv_3c);

        // drop: rout i + w + w1 + w2 + w3
        V(ep, outp) <+ routc * ipos + V(wp) + V(w1p) + V(w2p) + V(w3p);
        V(en, outn) <+ routc * ineg + V(wn) + V(w1n) + V(w2n) + V(w3n);

        // supply
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
