// Behavioural model of the 1-5 GHz wideband LNA: input admittance, band-limited voltage gain, a cubic
// compression and the amplifier's own noise. Continuous time only (poles through ddt on internal nodes).
//
//   I(rfin) = Gin V + Cin dV/dt + iL,        Lin diL/dt + Rlin iL = V          (V = V(rfin, vss))
//   y       = x - (a3/a1) x^3,  x = V clamped to +-xt, xt = sqrt(a1 / (3 a3))  (the cubic's turning point)
//   V(out)  = a0 (1 + s tz) / (1 + s/(wn qp) + s^2/wn^2) [y + en]
//   en      : noise at the pin, S(f) = en0^2 + en2^2 (f/fnoise)^2 + en1^2 (fnoise/f)^2
//
// The cubic is y = a1 x - a3 x^3 of the compression fit at 4 GHz, taken relative to its own gain a1: the
// small-signal gain is the AC fit's alone, and the compression is a3/a1 of the pin voltage.
// Every parameter is named as the fit (model/fit.py) names it; the model bench writes the card of each corner
// (model.lib in its run folder).
`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, out, vss);
    inout rfin, out, vss;
    electrical rfin, out, vss;
    electrical il;       // current of the input's inductive branch, 1 V for 1 A
    electrical y;        // compressed pin voltage with the amplifier's noise
    electrical p1, p2;   // the pole pair's states: p1 its output, p2 = (dp1/dt) / wn

    // Input admittance at the corner (AC fit, 1-5 GHz)
    parameter real gin  = 20e-3 from (0:inf);    // S
    parameter real cin  = 0.2e-12 from [0:inf);  // F
    parameter real lin  = 20e-9 from (0:inf);    // H
    parameter real rlin = 0 from [0:inf);        // ohm
    // Voltage gain V(out)/V(rfin) into the stated load (AC fit, 1-5 GHz)
    parameter real a0   = -10;                   // V/V at low frequency (the amplifier inverts)
    parameter real fn   = 5e9 from (0:inf);      // Hz, the pole pair's natural frequency
    parameter real qp   = 0.7 from (0:inf);      // the pole pair's quality factor
    parameter real tz   = 0;                     // s, the zero's time constant; negative: right half-plane
    // Cubic of the 4 GHz compression fit: a_out = a1 A - (3/4) a3 A^3
    parameter real a1   = 10 from (0:inf);       // V/V
    parameter real a3   = 400 from (0:inf);      // 1/V^2
    // Noise at the pin (.noise fit, 1-5 GHz)
    parameter real en0  = 0.5e-9 from [0:inf);   // V/sqrt(Hz), white part
    parameter real en2  = 0 from [0:inf);        // V/sqrt(Hz) at fnoise, the part rising as f
    parameter real en1  = 0 from [0:inf);        // V/sqrt(Hz) at fnoise, the part falling as 1/f
    parameter real fnoise = 3e9 from (0:inf);    // Hz

    real wn, xt, x, xc;

    analog begin
        wn = `M_TWO_PI * fn;
        xt = sqrt(a1 / (3 * a3));

        // input: conductance, capacitance, and the inductive branch L diL/dt + R iL = V
        I(rfin, vss) <+ gin * V(rfin, vss) + cin * ddt(V(rfin, vss)) + V(il);
        I(il) <+ lin * ddt(V(il)) + rlin * V(il) - V(rfin, vss);

        // cubic on the pin voltage, clamped beyond its turning point (slope zero there: continuous)
        x  = V(rfin, vss);
        xc = min(max(x, -xt), xt);
        I(y) <+ V(y) - (xc - (a3 / a1) * xc * xc * xc);
        // the amplifier's noise at the pin, into y (1 S to ground there, so a current of S A^2/Hz is S V^2/Hz)
        I(y) <+ white_noise(en0 * en0, "en0");
        I(y) <+ flicker_noise(en2 * en2 / (fnoise * fnoise), -2, "en2");
        I(y) <+ flicker_noise(en1 * en1 * fnoise * fnoise, 2, "en1");

        // pole pair: p1 + dp1/dt / (wn qp) + d2p1/dt2 / wn^2 = y
        I(p1) <+ ddt(V(p1)) / wn - V(p2);
        I(p2) <+ ddt(V(p2)) / wn + V(p2) / qp + V(p1) - V(y);

        // zero and gain: V(out) = a0 (p1 + tz dp1/dt)
        V(out, vss) <+ a0 * (V(p1) + tz * wn * V(p2));
    end
endmodule
