// Continuous model of the RC-CR network, the source-follower buffers and the detector.
`include "disciplines.vams"
`include "constants.vams"

// TWO-TERMINAL BRANCH
// Conductance g toward a level v0, and capacitance c. It stands for the coupling and
// load capacitors, the bias resistors and the banks' base legs.
module model_branch(a, b);
  inout a, b;
  electrical a, b;
  parameter real g = 0 from [0:inf);
  parameter real c = 0 from [0:inf);
  parameter real v0 = 0;

  analog begin
    I(a, b) <+ g * (V(a, b) - v0);
    I(a, b) <+ c * ddt(V(a, b));
  end
endmodule

// TRIM LEG
// Resistor units from the far end x to the unit side, and the switch from the switch side
// to x, turned on by its bit through a smooth threshold at vdd/2. The open switch keeps a
// coupling capacitance and a leakage that holds x in DC. cnear and cfar are the leg's own
// capacitances to ground at its two ends.
module trim_leg(near, far, bit);
  inout near, far, bit;
  electrical near, far, bit;
  electrical x;
  parameter real r = 7500 from (0:inf);      // resistor units in series
  parameter real ron = 350 from (0:inf);     // switch on resistance
  parameter real roff = 1e9 from (0:inf);    // open switch
  parameter real cx = 0 from [0:inf);        // far end of the switch to ground
  parameter real cnear = 0 from [0:inf);     // switch side to ground
  parameter real cfar = 0 from [0:inf);      // unit side to ground
  parameter real coff = 0 from [0:inf);      // across the switch
  parameter real vdd = 1.8 from (0:inf);
  parameter real vwidth = 0.05 from (0:inf); // width of the bit threshold
  real on;

  analog begin
    on = 0.5 * (1.0 + tanh((V(bit) - vdd / 2) / (2.0 * vwidth)));
    I(x, far) <+ V(x, far) / r;
    I(near, x) <+ V(near, x) * (on / ron + 1.0 / roff);
    I(near, x) <+ coff * ddt(V(near, x));
    I(x) <+ cx * ddt(V(x));
    I(near) <+ cnear * ddt(V(near));
    I(far) <+ cfar * ddt(V(far));
  end
endmodule

// SOURCE FOLLOWER
// Coupling capacitor cc into the gate node, which is biased at vg0 through gbias and
// loaded by cg. The output is gain times the gate swing, around vout0, behind rout,
// with cout to ground.
module sf_follower(in, out);
  inout in, out;
  electrical in, out;
  electrical gate;
  parameter real cc = 0.5e-12 from (0:inf);
  parameter real gbias = 2e-5 from [0:inf);
  parameter real cg = 20e-15 from [0:inf);
  parameter real vg0 = 1.0;
  parameter real gain = 0.8;
  parameter real vout0 = 0.45;
  parameter real rout = 200 from (0:inf);
  parameter real cout = 0 from [0:inf);

  analog begin
    I(in, gate) <+ cc * ddt(V(in, gate));
    I(gate) <+ gbias * (V(gate) - vg0);
    I(gate) <+ cg * ddt(V(gate));
    I(out) <+ (V(out) - vout0 - gain * (V(gate) - vg0)) / rout;
    I(out) <+ cout * ddt(V(out));
  end
endmodule

// DETECTOR
// The mean squares of I and Q pass a first-order low pass of time constant tau, and
// their difference, scaled by gain and offset by the residual, is the integrator
// difference d (positive when Q is stronger). cmp goes high when d is negative, through
// a smooth step of width vwidth.
module power_detector(ip, in, qp, qn, cmp);
  inout ip, in, qp, qn, cmp;
  electrical ip, in, qp, qn, cmp;
  electrical power_i, power_q;
  parameter real gain = 1.0;                 // integrator difference per V^2 of Aq^2 - Ai^2
  parameter real residual = 0;               // integrator difference at equal inputs
  parameter real tau = 50e-9 from (0:inf);
  parameter real vwidth = 1e-3 from (0:inf);
  parameter real vdd = 1.8 from (0:inf);
  parameter real rout = 100 from (0:inf);
  real vi, vq, d;

  analog begin
    vi = V(ip, in);
    vq = V(qp, qn);
    I(power_i) <+ V(power_i) - vi * vi;
    I(power_i) <+ tau * ddt(V(power_i));
    I(power_q) <+ V(power_q) - vq * vq;
    I(power_q) <+ tau * ddt(V(power_q));

    // Amplitude squared is twice the mean square of a sine
    d = gain * 2.0 * (V(power_q) - V(power_i)) + residual;
    I(cmp) <+ (V(cmp) - 0.5 * vdd * (1.0 - tanh(d / (2.0 * vwidth)))) / rout;
  end
endmodule
