// the pole pair is the buffer's own, fitted with the outputs unloaded; the load of the bench draws its
// current through the output stage, whose recovery node carries the track-start step's tail. The inputs draw no current, so the pole of the 50 ohm source and the
// input capacitance is part of the fitted pair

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

    // polynomial, normalised to the linear term, from a 10 MHz large-signal run
    parameter real c2 = 0;
    parameter real c3 = 0;

    // output stage of each pin, for a current i out of the pin and the pin's own signal e: a resistance, a
    // linear recovery node, and three recovery nodes driven by p(b, e) = r2 b^2 + r3 b^3 + rv e b + rvv e^2 b
    // with b = imax tanh(i / imax)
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

    // input-referred offset at offset code 0 and its change for one code step, in volts
    parameter real offset0 = 0;
    parameter real offset_step = 0;

    // output common mode, supply current and reference-input resistance at the operating point
    parameter real vocm = 0.3;
    parameter real idd = 0 from [0:inf);
    parameter real riref = 10e3 from (0:inf);

    real threshold, x, u, gain, f0, q, w0, ipos, ineg, epos, eneg, bpos, bneg;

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

        gain = gain8; f0 = f0_8; q = q8;
        case (bcode)
            0: begin gain = gain0; f0 = f0_0; q = q0; end
            1: begin gain = gain1; f0 = f0_1; q = q1; end
            2: begin gain = gain2; f0 = f0_2; q = q2; end
            3: begin gain = gain3; f0 = f0_3; q = q3; end
            4: begin gain = gain4; f0 = f0_4; q = q4; end
            5: begin gain = gain5; f0 = f0_5; q = q5; end
            6: begin gain = gain6; f0 = f0_6; q = q6; end
            7: begin gain = gain7; f0 = f0_7; q = q7; end
            8: begin gain = gain8; f0 = f0_8; q = q8; end
            9: begin gain = gain9; f0 = f0_9; q = q9; end
            10: begin gain = gain10; f0 = f0_10; q = q10; end
            11: begin gain = gain11; f0 = f0_11; q = q11; end
            12: begin gain = gain12; f0 = f0_12; q = q12; end
            13: begin gain = gain13; f0 = f0_13; q = q13; end
            14: begin gain = gain14; f0 = f0_14; q = q14; end
            15: begin gain = gain15; f0 = f0_15; q = q15; end
        endcase
        w0 = `M_TWO_PI * f0;

        // offset and polynomial
        x = V(inp, inn) + offset0 + offset_step * ocode;
        u = gain * (x + c2 * x * x + c3 * x * x * x);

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
        I(wp) <+ V(wp) + trec * ddt(V(wp)) - rrec * ipos;
        I(wn) <+ V(wn) + trec * ddt(V(wn)) - rrec * ineg;
        I(w1p) <+ V(w1p) + trec_1 * ddt(V(w1p)) - drop_terms(bpos, epos, r2_1, r3_1, rv_1, rvv_1);
        I(w1n) <+ V(w1n) + trec_1 * ddt(V(w1n)) - drop_terms(bneg, eneg, r2_1, r3_1, rv_1, rvv_1);
        I(w2p) <+ V(w2p) + trec_2 * ddt(V(w2p)) - drop_terms(bpos, epos, r2_2, r3_2, rv_2, rvv_2);
        I(w2n) <+ V(w2n) + trec_2 * ddt(V(w2n)) - drop_terms(bneg, eneg, r2_2, r3_2, rv_2, rvv_2);
        I(w3p) <+ V(w3p) + trec_3 * ddt(V(w3p)) - drop_terms(bpos, epos, r2_3, r3_3, rv_3, rvv_3);
        I(w3n) <+ V(w3n) + trec_3 * ddt(V(w3n)) - drop_terms(bneg, eneg, r2_3, r3_3, rv_3, rvv_3);

        // drop: rout i + w + w1 + w2 + w3
        V(ep, outp) <+ rout * ipos + V(wp) + V(w1p) + V(w2p) + V(w3p);
        V(en, outn) <+ rout * ineg + V(wn) + V(w1n) + V(w2n) + V(w3n);

        // supply
        I(vdd, vss) <+ idd;
        I(iref, vss) <+ V(iref, vss) / riref;
    end
endmodule
