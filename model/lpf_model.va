`include "disciplines.vams"
`include "constants.vams"

module lpf_model(vdd, vss, inp, inn, outp, outn, test_en, osc_out);
inout vdd, vss, inp, inn, outp, outn;
input test_en;
output osc_out;
electrical vdd, vss, inp, inn, outp, outn, test_en, osc_out;

// node pairs a2 to a5, a1 is inp and inn
electrical a2p, a2n, a3p, a3n, a4p, a4n, a5p, a5n;

// gate voltages after the excess phase, against vref
electrical x1p, x1n, x2p, x2n, x3p, x3n, x4p, x4n, x5p, x5n;

// capacitor leads
electrical l1, l2, l3, l4, l5;

// unit branch; the defaults here and of the capacitors are the model bench's fit at the
// 2.5 mhz setting at tt
parameter real g = 45.7e-6 from (0:inf);
parameter real loss = 23.1e-9 from [0:inf);
parameter real tau = 0.77e-9 from [0:inf);
parameter real vlim = 0.280 from (0:inf);
parameter real vref = 0.56;

// node capacitances across each pair, parasitics included, and their leads
parameter real c1 = 2.280e-12 from (0:inf);
parameter real c2 = 1.939e-12 from (0:inf);
parameter real c3 = 5.334e-12 from (0:inf);
parameter real c4 = 1.939e-12 from (0:inf);
parameter real c5 = 3.795e-12 from (0:inf);
parameter real lead1 = 0.605e-9 from [0:inf);
parameter real lead2 = 0.603e-9 from [0:inf);
parameter real lead3 = 1.505e-9 from [0:inf);
parameter real lead4 = 0.606e-9 from [0:inf);
parameter real lead5 = 0.602e-9 from [0:inf);
parameter real ccm = 50e-15 from [0:inf);

// input common-mode hold
parameter real gcm = 100e-6 from (0:inf);

// test mode: negative-conductance pair and its linear loss
parameter real ineg = 1.41e-6 from [0:inf);
parameter real track = 0.133 from [0:inf);
parameter real vneg = 68e-3 from (0:inf);
parameter real rneg = 123e3 from (0:inf);
parameter real kick = 20e-15;
parameter real vsquare = 5e-3 from (0:inf);
parameter real rout = 100 from (0:inf);

// weights of the ladder in unit branches (fingers over five)
localparam real w1 = 0.8;
localparam real w2 = 1.2;
localparam real w3 = 1.2;
localparam real w4 = 1.2;
localparam real w5 = 1.2;
localparam real wcm = 0.4;
localparam real wout = 2.4;
localparam real test_ratio = 0.85;

real s, supply, f1p, f1n, f2p, f2n, f3p, f3n, f4p, f4n, f5p, f5n;
real drain1, drain2, drain5, tail, pair;

analog function real limited;
    input v, gain, range;
    real v, gain, range;
    begin
        limited = gain * range * tanh(v / range);
    end
endfunction

analog begin
    supply = V(vdd, vss);
    s = 0.5 * (1 + tanh((V(test_en, vss) - 0.5 * supply) / 0.02));

    // excess phase of every branch, one lag a gate
    I(x1p) <+ V(x1p) - (V(inp, vss) - vref) + tau * ddt(V(x1p));
    I(x1n) <+ V(x1n) - (V(inn, vss) - vref) + tau * ddt(V(x1n));
    I(x2p) <+ V(x2p) - (V(a2p, vss) - vref) + tau * ddt(V(x2p));
    I(x2n) <+ V(x2n) - (V(a2n, vss) - vref) + tau * ddt(V(x2n));
    I(x3p) <+ V(x3p) - (V(a3p, vss) - vref) + tau * ddt(V(x3p));
    I(x3n) <+ V(x3n) - (V(a3n, vss) - vref) + tau * ddt(V(x3n));
    I(x4p) <+ V(x4p) - (V(a4p, vss) - vref) + tau * ddt(V(x4p));
    I(x4n) <+ V(x4n) - (V(a4n, vss) - vref) + tau * ddt(V(x4n));
    I(x5p) <+ V(x5p) - (V(a5p, vss) - vref) + tau * ddt(V(x5p));
    I(x5n) <+ V(x5n) - (V(a5n, vss) - vref) + tau * ddt(V(x5n));

    // unit branch current at each gate, limited to g vlim
    f1p = limited(V(x1p), g, vlim);
    f1n = limited(V(x1n), g, vlim);
    f2p = limited(V(x2p), g, vlim);
    f2n = limited(V(x2n), g, vlim);
    f3p = limited(V(x3p), g, vlim);
    f3n = limited(V(x3n), g, vlim);
    f4p = limited(V(x4p), g, vlim);
    f4n = limited(V(x4n), g, vlim);
    f5p = limited(V(x5p), g, vlim);
    f5n = limited(V(x5n), g, vlim);

    // integrating capacitors with their lead resistors
    I(inp, l1) <+ c1 * ddt(V(inp, l1));
    I(a2p, l2) <+ c2 * ddt(V(a2p, l2));
    I(a3p, l3) <+ c3 * ddt(V(a3p, l3));
    I(a4p, l4) <+ c4 * ddt(V(a4p, l4));
    I(a5p, l5) <+ c5 * ddt(V(a5p, l5));
    if (lead1 > 0)
        I(l1, inn) <+ V(l1, inn) * c1 / lead1;
    else
        V(l1, inn) <+ 0;
    if (lead2 > 0)
        I(l2, a2n) <+ V(l2, a2n) * c2 / lead2;
    else
        V(l2, a2n) <+ 0;
    if (lead3 > 0)
        I(l3, a3n) <+ V(l3, a3n) * c3 / lead3;
    else
        V(l3, a3n) <+ 0;
    if (lead4 > 0)
        I(l4, a4n) <+ V(l4, a4n) * c4 / lead4;
    else
        V(l4, a4n) <+ 0;
    if (lead5 > 0)
        I(l5, a5n) <+ V(l5, a5n) * c5 / lead5;
    else
        V(l5, a5n) <+ 0;

    // common-mode capacitance, which leaves the differential mode alone
    I(inp, vss) <+ 0.5 * ccm * ddt(V(inp, vss) + V(inn, vss));
    I(inn, vss) <+ 0.5 * ccm * ddt(V(inp, vss) + V(inn, vss));
    I(a2p, vss) <+ 0.5 * ccm * ddt(V(a2p, vss) + V(a2n, vss));
    I(a2n, vss) <+ 0.5 * ccm * ddt(V(a2p, vss) + V(a2n, vss));
    I(a3p, vss) <+ 0.5 * ccm * ddt(V(a3p, vss) + V(a3n, vss));
    I(a3n, vss) <+ 0.5 * ccm * ddt(V(a3p, vss) + V(a3n, vss));
    I(a4p, vss) <+ 0.5 * ccm * ddt(V(a4p, vss) + V(a4n, vss));
    I(a4n, vss) <+ 0.5 * ccm * ddt(V(a4p, vss) + V(a4n, vss));
    I(a5p, vss) <+ 0.5 * ccm * ddt(V(a5p, vss) + V(a5n, vss));
    I(a5n, vss) <+ 0.5 * ccm * ddt(V(a5p, vss) + V(a5n, vss));

    // drain loss, in unit branches draining each node
    drain1 = w1 + 2 * wcm + w2 + s * w1;
    drain2 = 2 * w2 + w1 + (1 - s) * w3;
    drain5 = w5 + 2 * wcm + w4;
    I(inp, vss) <+ loss * drain1 * (V(inp, vss) - vref);
    I(inn, vss) <+ loss * drain1 * (V(inn, vss) - vref);
    I(a2p, vss) <+ loss * drain2 * (V(a2p, vss) - vref);
    I(a2n, vss) <+ loss * drain2 * (V(a2n, vss) - vref);
    I(a3p, vss) <+ loss * (2 * w3 + w2 + w4) * (V(a3p, vss) - vref);
    I(a3n, vss) <+ loss * (2 * w3 + w2 + w4) * (V(a3n, vss) - vref);
    I(a4p, vss) <+ loss * (2 * w4 + w3 + w5) * (V(a4p, vss) - vref);
    I(a4n, vss) <+ loss * (2 * w4 + w3 + w5) * (V(a4n, vss) - vref);
    I(a5p, vss) <+ loss * drain5 * (V(a5p, vss) - vref);
    I(a5n, vss) <+ loss * drain5 * (V(a5n, vss) - vref);
    I(outp, vss) <+ loss * wout * (V(outp, vss) - vref);
    I(outn, vss) <+ loss * wout * (V(outn, vss) - vref);

    // int1: termination, common-mode load, test cross device, input common-mode hold
    I(inp, vss) <+ w1 * f1p + wcm * (f1p + f1n) + s * test_ratio * w1 * f1n;
    I(inn, vss) <+ w1 * f1n + wcm * (f1p + f1n) + s * test_ratio * w1 * f1p;
    I(inp, vss) <+ gcm * (0.5 * (V(inp, vss) + V(inn, vss)) - vref);
    I(inn, vss) <+ gcm * (0.5 * (V(inp, vss) + V(inn, vss)) - vref);

    // int2 into a1 and a3, int1 into a2
    I(a2p, vss) <+ w2 * (f2p + f2n) + w1 * f1n;
    I(a2n, vss) <+ w2 * (f2p + f2n) + w1 * f1p;
    I(inp, vss) <+ w2 * f2p;
    I(inn, vss) <+ w2 * f2n;

    // int3 into a2, off in test mode, and into a4
    I(a3p, vss) <+ w3 * (f3p + f3n) + w2 * f2n + w4 * f4p;
    I(a3n, vss) <+ w3 * (f3p + f3n) + w2 * f2p + w4 * f4n;
    I(a2p, vss) <+ (1 - s) * w3 * f3p;
    I(a2n, vss) <+ (1 - s) * w3 * f3n;

    // int4 into a3 and a5, int5 into a4
    I(a4p, vss) <+ w4 * (f4p + f4n) + w3 * f3n + w5 * f5p;
    I(a4n, vss) <+ w4 * (f4p + f4n) + w3 * f3p + w5 * f5n;
    I(a5p, vss) <+ w5 * f5p + wcm * (f5p + f5n) + w4 * f4n;
    I(a5n, vss) <+ w5 * f5n + wcm * (f5p + f5n) + w4 * f4p;

    // output stage, two branches of int5 a side
    I(outp, vss) <+ wout * f5p;
    I(outn, vss) <+ wout * f5n;

    // negres: tail-limited cross-coupled pair and its linear loss across a1
    // its tail has a fixed part and a part that tracks the unit branch current
    // both act on gates that hold a1's differential of the end of the preset, which is zero here
    // because the model has no mismatch
    tail = ineg + track * g * vlim;
    pair = 0.5 * tail * tanh((V(inn, vss) - V(inp, vss)) / vneg);
    I(inp, vss) <+ s * pair;
    I(inn, vss) <+ -s * pair;
    I(inp, inn) <+ s * V(inp, inn) / rneg;

    // the model is noiseless, so a charge step on a1 as test_en rises starts the oscillation
    I(inp, vss) <+ -kick * ddt(s);

    // osc_comp squares a2, low while test_en is low
    I(osc_out, vss) <+ (V(osc_out, vss) - s * supply * 0.5 * (1 + tanh(V(a2p, a2n) / vsquare))) / rout;
end
endmodule
